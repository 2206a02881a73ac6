"""The noise bench's sources and spectra (architecture section 6, "The noise bench"; design review DR10, NR3): the
sizing of trnoise sources, the integral of a .noise table and the PSD of a record. The bench itself (static and
switching cases on the extracted top) is not built yet (signoff/pending).

Device noise does not exist in an ngspice transient, so each noise source is an explicit trnoise voltage source,
TRNOISE(NA NT NALPHA NAMP): white samples of rms NA every NT, joined linearly, whose one-sided PSD is
2 NA^2 NT sinc^4(f NT), 2 NA^2 NT well below 1/NT (tests/test_noise.py reads it through a resistor and a capacitor).
A switch's noise is sized two ways (NR3):
- static: 4kTR of its on-resistance, NA = sqrt(2 k T R / NT), with NT at most a tenth of the node's RC so that the
  PSD is resolved where the node passes it (`static_na`);
- switching: the variance that the switch and its capacitor hold when the switch opens, kT/C of the node, read as
  .noise's output density integrated over frequency (`integrate`), NA = sqrt(variance), with NT at least ten times
  the RC, so that each sample settles on the capacitor, and at most a twentieth of phi-bar's width (`sampled_na`).
  A 4kTR source at that NT passes only about 2 RC / NT of kT/C (a review deck read 23.2 uVrms on 1 pF against 64.4).
  trnoise joins its samples linearly, so the node holds kT/C only where the switch opens at one of the source's
  sample instants plus RC; half-way between two it holds their mean, half the variance, and at an instant drawn at
  random two thirds of it (tests/test_noise.py reads the first two). The switching case must put its sampling
  instants on the source's grid, or it reads the sampled noise low.
The op-amp's input-referred density from .noise is fitted as white plus 1/f, S(f) = w + k/f (`fit_white_flicker`);
trnoise's 1/f part (NALPHA = 1) has the one-sided PSD NAMP^2 / (pi f) whatever NT (read on the source alone in a
transistor-free deck, tests/test_noise.py), so NAMP = sqrt(pi k) (`flicker_namp`) and NA = sqrt(w / (2 NT)).
"""
from __future__ import annotations

import math
import re

import numpy as np

K_B = 1.380649e-23  # J/K
ZERO_C = 273.15
STATIC_NT_OF_RC = 0.1  # the static sizing's NT: at most this share of the node's RC
SWITCHING_NT_OF_RC = 10.0  # the switching sizing's NT: at least this many RCs
SWITCHING_NT_OF_PHASE = 1 / 20  # and at most this share of phi-bar's width


class NoiseError(ValueError):
    """A source that can't be sized as asked, or a .noise table or record that is missing, garbled or too short."""


def kelvin(temp_c: float) -> float:
    t = temp_c + ZERO_C
    if not t > 0:
        raise NoiseError(f"temperature {temp_c:g} C is not above absolute zero")
    return t


def static_na(r_ohm: float, temp_c: float, nt_s: float, rc_s: float) -> float:
    """trnoise's NA for 4kTR of `r_ohm` at `temp_c` with step `nt_s`; fails unless NT <= RC / 10 and R > 0."""
    if not r_ohm > 0 or not nt_s > 0 or not rc_s > 0:
        raise NoiseError(f"R {r_ohm:g}, NT {nt_s:g} and RC {rc_s:g} must be positive")
    if nt_s > STATIC_NT_OF_RC * rc_s * (1 + 1e-12):
        raise NoiseError(f"NT {nt_s:g} s is over {STATIC_NT_OF_RC:g} of the node's RC {rc_s:g} s: the static source's "
                         "PSD would not be resolved where the node passes it")
    return math.sqrt(2 * K_B * kelvin(temp_c) * r_ohm / nt_s)


def switching_nt(rc_s: float, phase_s: float) -> float:
    """The switching sizing's NT: ten RCs, which must be at most a twentieth of phi-bar's width."""
    if not rc_s > 0 or not phase_s > 0:
        raise NoiseError(f"RC {rc_s:g} and the phase's width {phase_s:g} must be positive")
    nt = SWITCHING_NT_OF_RC * rc_s
    if nt > SWITCHING_NT_OF_PHASE * phase_s * (1 + 1e-12):
        raise NoiseError(f"ten RCs ({nt:g} s) exceed a twentieth of the phase ({phase_s:g} s): the sample would not "
                         "settle within the phase")
    return nt


def sampled_na(variance_v2: float) -> float:
    """trnoise's NA for a held sample of the given variance (kT/C of the node, from .noise integrated)."""
    if not variance_v2 > 0 or not math.isfinite(variance_v2):
        raise NoiseError(f"variance {variance_v2!r} V^2 is not a positive number")
    return math.sqrt(variance_v2)


def ktc(c_f: float, temp_c: float) -> float:
    """kT/C in V^2 (the hand value)."""
    if not c_f > 0:
        raise NoiseError(f"capacitance {c_f:g} F is not positive")
    return K_B * kelvin(temp_c) / c_f


NOISE_ROW = re.compile(r"^\s*\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$")


def read_noise_table(text: str) -> tuple[np.ndarray, np.ndarray]:
    """(frequency in Hz, output density in V/sqrt(Hz)) from ngspice's `print onoise_spectrum` lines (index, frequency,
    value); fails on no row, a row out of order, or a value that is not a finite non-negative number."""
    f, v = [], []
    for line in text.splitlines():
        m = NOISE_ROW.match(line)
        if not m:
            continue
        try:
            fi, vi = float(m.group(1)), float(m.group(2))
        except ValueError:
            raise NoiseError(f"garbled .noise row {line.strip()!r}") from None
        if not (math.isfinite(fi) and math.isfinite(vi) and vi >= 0 and fi > 0):
            raise NoiseError(f"garbled .noise row {line.strip()!r}")
        if f and fi <= f[-1]:
            raise NoiseError(f"the .noise table's frequencies do not rise at {fi:g} Hz")
        f.append(fi)
        v.append(vi)
    if len(f) < 2:
        raise NoiseError("no .noise table (fewer than two rows)")
    return np.array(f), np.array(v)


def integrate(freq: np.ndarray, density: np.ndarray, f_lo: float | None = None, f_hi: float | None = None) -> float:
    """The variance in V^2: the density squared integrated over frequency (trapezoids in log f, exact for a power law
    between points), from f_lo to f_hi where given, which must lie inside the table."""
    lo, hi = freq[0] if f_lo is None else f_lo, freq[-1] if f_hi is None else f_hi
    if lo < freq[0] * (1 - 1e-9) or hi > freq[-1] * (1 + 1e-9) or not hi > lo:
        raise NoiseError(f"band {lo:g} to {hi:g} Hz is not inside the table's {freq[0]:g} to {freq[-1]:g} Hz")
    grid = np.unique(np.clip(np.concatenate([[lo, hi], freq]), lo, hi))
    p = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300) ** 2)))
    total = 0.0
    for i in range(len(grid) - 1):
        f0, f1, p0, p1 = grid[i], grid[i + 1], p[i], p[i + 1]
        n = math.log(p1 / p0) / math.log(f1 / f0)  # the local power law p ~ f^n
        total += (p0 * f0 / (n + 1) * ((f1 / f0) ** (n + 1) - 1)) if abs(n + 1) > 1e-9 else p0 * f0 * math.log(f1 / f0)
    return total


def welch(v: np.ndarray, fs: float, n: int) -> tuple[np.ndarray, np.ndarray, int]:
    """(frequency, one-sided PSD in V^2/Hz, number of segments) of a uniformly sampled record by Welch's method: Hann
    windows of n samples, half overlapping, each segment's mean removed; fails on a record shorter than two
    segments or a sample that is not finite."""
    v = np.asarray(v, dtype=float)
    if not np.all(np.isfinite(v)):
        raise NoiseError("the record holds a sample that is not a finite number")
    if n < 8 or len(v) < 3 * n // 2:
        raise NoiseError(f"a record of {len(v)} samples holds fewer than two segments of {n}")
    w = np.hanning(n)
    acc, k = 0.0, 0
    for i in range(0, len(v) - n + 1, n // 2):
        x = v[i:i + n] - v[i:i + n].mean()
        acc = acc + np.abs(np.fft.rfft(x * w)) ** 2
        k += 1
    psd = 2 * acc / k / (fs * (w ** 2).sum())
    psd[0] /= 2
    if n % 2 == 0:
        psd[-1] /= 2
    return np.fft.rfftfreq(n, 1 / fs), psd, k


def white_psd(na: float, nt: float, f: np.ndarray | float) -> np.ndarray | float:
    """trnoise's one-sided white PSD, 2 NA^2 NT sinc^4(f NT) (the samples joined linearly)."""
    return 2 * na ** 2 * nt * np.sinc(np.asarray(f) * nt) ** 4


def fit_white_flicker(freq: np.ndarray, density: np.ndarray, f_lo: float, f_hi: float) -> tuple[float, float]:
    """(w in V^2/Hz, k in V^2) of S(f) = w + k/f fitted to density^2 between f_lo and f_hi by least squares on the
    relative error; fails on fewer than four points in the band or a fit that is not positive in both terms."""
    m = (freq >= f_lo) & (freq <= f_hi)
    if m.sum() < 4:
        raise NoiseError(f"fewer than four .noise points between {f_lo:g} and {f_hi:g} Hz")
    f, s = freq[m], density[m] ** 2
    a = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (w, k), *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
    if not (w > 0 and k > 0):
        raise NoiseError(f"the white plus 1/f fit is not positive (w {w:.3g} V^2/Hz, k {k:.3g} V^2)")
    return float(w), float(k)


def flicker_namp(k_v2: float) -> float:
    """trnoise's NAMP for a one-sided 1/f PSD of k/f (NALPHA = 1): NAMP^2 / (pi f) = k / f."""
    if not k_v2 > 0:
        raise NoiseError(f"1/f coefficient {k_v2!r} V^2 is not positive")
    return math.sqrt(math.pi * k_v2)


def white_na(w_v2_hz: float, nt_s: float) -> float:
    """trnoise's NA for a one-sided white PSD of w below 1/NT: 2 NA^2 NT = w."""
    if not w_v2_hz > 0 or not nt_s > 0:
        raise NoiseError(f"white density {w_v2_hz!r} V^2/Hz and NT {nt_s!r} s must be positive")
    return math.sqrt(w_v2_hz / (2 * nt_s))


# ---- the sources in the extracted netlist (architecture section 6: inserted by net name)

MOS_MODEL = re.compile(r"^sg13_(hv|lv)_[np]mos$", re.I)


def mos_nets(tokens: list[str]) -> tuple[str, str, str, str] | None:
    """(drain, gate, source, bulk), lower case, of an element line's tokens when it is one of the kit's MOS devices
    (Xname d g s b model ...), else None."""
    if len(tokens) > 5 and tokens[0][:1] in "Xx" and MOS_MODEL.match(tokens[5]):
        d, g, s, b = (t.lower() for t in tokens[1:5])
        return d, g, s, b
    return None


def switch_devices(gates: tuple[str, ...], a: str, b: str):
    """A selector of the MOS devices of one switch: the gate on one of `gates`, drain and source on nets a and b."""
    want = {a.lower(), b.lower()}
    gates = tuple(g.lower() for g in gates)

    def select(tokens: list[str]) -> bool:
        n = mos_nets(tokens)
        return n is not None and n[1] in gates and {n[0], n[2]} == want
    return select


def opamp_input_devices(net: str, prefix: str = "xop_"):
    """A selector of the op-amp's devices whose gate is `net` (its input pair's side on that input)."""
    net, prefix = net.lower(), prefix.lower()

    def select(tokens: list[str]) -> bool:
        n = mos_nets(tokens)
        return n is not None and n[1] == net and (n[0].startswith(prefix) or n[2].startswith(prefix))
    return select


def insert_series(cells: str, subckt: str, net: str, select, name: str, value: str) -> str:
    """The cells with a voltage source `name` (value `value`, e.g. a trnoise) in series with the selected elements'
    terminals on `net` inside `subckt`: those terminals move to the new net NET_NAME, and the source runs from
    NET_NAME to `net`. Fails, naming it, on a subckt or net it can't find, or a selection that takes no element."""
    out, inside, seen_net, moved = [], False, False, 0
    new = f"{net}_{name}".lower()
    for line in cells.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt") and low.split()[1:2] == [subckt.lower()]:
            inside = True
        elif inside and low.startswith(".ends"):
            out.append(f"{name} {new} {net} {value}")
            inside = False
        elif inside and line[:1] not in "*+." and line.strip():
            tokens = line.split()
            # a MOS's drain, gate or source on the net moves (a switch's channel end, the input pair's gate), never its
            # bulk; another element's terminals the same
            last = 4 if mos_nets(tokens) is not None else len(tokens)
            terms = [i for i in range(1, min(last, len(tokens))) if tokens[i].lower() == net.lower()]
            seen_net = seen_net or any(t.lower() == net.lower() for t in tokens[1:])
            if terms and select(tokens):
                for i in terms:
                    tokens[i] = new
                line = " ".join(tokens)
                moved += 1
        out.append(line)
    if not any(ln.strip().lower().startswith(f".subckt {subckt.lower()} ") for ln in cells.splitlines()):
        raise NoiseError(f"no subckt {subckt} in the cells")
    if not seen_net:
        raise NoiseError(f"net {net} is not in subckt {subckt}")
    if not moved:
        raise NoiseError(f"no element on net {net} was selected for source {name}")
    return "\n".join(out) + "\n"


def hand_estimate(c_s_f: float, temp_c: float, a: float, b: float, f_lo: float, f_hi: float,
                  f_pole: float) -> tuple[float, float]:
    """(total, in-band) output noise in Vrms by architecture section 6's hand estimate: the sampled 2kT/C_S at the
    integrator's input each period through y[n] = a y[n-1] + b x[n] (variance b^2 / (1 - a^2) of the input's), and
    the band's share of a one-pole spectrum at f_pole, (2/pi)(atan(f_hi/f_pole) - atan(f_lo/f_pole))."""
    if not (0 < a < 1 and b > 0 and 0 < f_lo < f_hi and f_pole > 0):
        raise NoiseError(f"a {a:g}, b {b:g}, band {f_lo:g} to {f_hi:g} Hz or pole {f_pole:g} Hz out of range")
    total = 2 * ktc(c_s_f, temp_c) * b ** 2 / (1 - a ** 2)
    share = 2 / math.pi * (math.atan(f_hi / f_pole) - math.atan(f_lo / f_pole))
    return math.sqrt(total), math.sqrt(total * share)
