"""The fit bench: the integrator's response at five tones against its z form, the reference's z form and the s model
(architecture section 6; design review IR3, IR4 and the second review's case 2).

    python -m orctile.measure.fit      (a signoff command bench, cell sc_integrator: at tt)

Applies the committed trim table's code for its corner ($SIGNOFF_CORNER; tests/cases/trim_codes.csv, IR7) at the 5 pF
VOUT load and, in one ngspice run, drives VIN with 1 Vpp about VREF at each tone of TONES_HZ in its own transient
(alterparam on fin, reset, .ic at VREF), which writes VIN and VOUT with `wrdata` over one tone period after SETTLE_US
of settling. Each record is put on a uniform grid (GRID_NS, midpoints) and the measured H(f) is the fundamental phasor
of VOUT over the record against VIN's (orctile.measure.hold.phasor). Records of 5, 10, 20 and 25 kHz are whole
numbers of both tone and clock periods; 15 kHz takes one tone period, 66.667 us, not the 200 us (three tone periods)
that would also be whole clock periods: the held output's images at k fs +- f then leak into the phasor, 9.0e-4 of
|H| (0.04 deg) in the held ideal integrator against under 1e-5 for whole clock periods, and its fit reads 0.04 % high;
200 us would cost 133 us more of a run of 777 us (docs/fit.md).

The hold's time reference. CLK falls at 0, 2, 4 ... us and ends phi: phi-prime, on C_S's summing-side plate, opens
first, so VIN is sampled at the CLK fall, at the instants nT of VIN's own time axis (the phasors share it). In the
phi-bar that follows at once, C_S's charge moves onto C_F + C_I and VOUT settles to y[n] = a y[n-1] + b x[n]; through
the next phi, C_I alone holds VOUT (C_F and C_S are off the summing node), until the phi-bar after the next sample.
So y[n] is held over [nT, (n+1)T), from its own sampling instant, not half a period or a period later: the circuit's
form is b z/(z - a) times the hold sinc(fT) e^(-j pi f T) referred to the sampling instant (hold.hold_response). Its
steps come late only by the time phi-bar takes to close after the CLK fall and VOUT to settle: the step delay d, the
first moment of each step's shortfall, sum_n s_n int (y_n - VOUT) dt / sum_n s_n^2 over every whole clock period of
the records (y_n the held value 20 ns before the period's end, s_n = y_n - y_n-1), which a step delayed by d reads as
d. Both z forms carry it as e^(-j 2 pi f d); it must lie in [0, T/2), inside phi-bar, or the record is not the held
output. It is counted from the CLK fall, so it also holds the few ns by which phi-prime opens after the fall (benches
probe only ports). On the bench-only ideal cells it reads 42 ns (phi-bar 15 ns after the CLK fall, then the op-amp's
26 ns time constant), and without it the z form's fit reads 0.8 % low (24.68 kHz for 24.88; f3db_z_no_delay_khz).
The reference's b/(z - a) (its Vin(t1) = z^-1 Vin(z)) is the same held form one period later: it lags by 360 f T
degrees, 18 deg at 25 kHz.

Three forms, each with a free real gain b and a free pole, fitted by least squares over the five complex points (a
1-D search over the pole, b by linear least squares): "z" b z/(z - a) x hold and "zref" b/(z - a) x hold, both with
the step delay, and "s" b w_p/(s + w_p), the reference's s-domain model as its section "PAC Simulation" plots it,
without the hold's delay (with it, the held ideal integrator reads a residual of 0.175 against 0.010). A residual is
sqrt(sum |H - model|^2) over the five tones, in V/V (the measure of design review IR4's 0.879 and 0.050).
fit_f3db_khz is the z form's, from its a by the lf bench's formula (sizing.f3db_hz). follows_s is between the
reference's two forms, as the specification asks: 1 when the s model's residual is smaller than the reference's z
form's (a held ideal integrator reads 1, since the reference's z form lags it by a period: design review IR4);
z_beats_s is 1 when the circuit's form b z/(z - a) fits better than s (the held ideal integrator reads 1).

Prints `name = number` lines: fit_f3db_khz, follows_s, z_beats_s, residual_z, residual_zref, residual_s, gain_z,
gain_zref, gain_s (each the DC gain), f3db_zref_khz, f3db_s_khz, a_z, b_z, a_zref, b_zref, step_delay_ns,
f3db_z_no_delay_khz (the z form fitted with the hold alone), mag_Nk and phase_Nk_deg (the measured H at N kHz) and
trim_code. Exits 1, printing no figure, when the corner has no row in the table, the run fails, or a record is
missing, garbled, cut short or not the tone.
"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from orctile.design import simulator, sizing, trim
from orctile.measure import fingers, hold

TONES_HZ = (5e3, 10e3, 15e3, 20e3, 25e3)  # architecture section 6
AMPLITUDE_V = 0.5  # 1 Vpp about VREF
SETTLE_US = 64.0  # ten time constants of the 25 kHz pole (IR3); CLK falls here, at a clock period's start
RECORD_TONE_PERIODS = 1  # one tone period each (15 kHz: not whole clock periods, see above)
LOAD_PF = 5.0  # the VOUT load of the fit row (architecture section 10)
GRID_NS = 1.0  # the uniform grid of the phasor: about 1 ns, midpoints
PERIOD_S = trim.PERIOD_US * 1e-6
HELD_BEFORE_END_NS = trim.SAMPLE_BEFORE_RISE_NS  # the held value, clear of the next CLK fall
VIN_TOL = 0.01  # VIN's phasor within 1 % of 0.5 V and its fit residual under 1 %, or the record is not the tone
FORMS = ("z", "zref", "s")
POLE_RANGE = {"z": (1e-3, 1 - 1e-3), "zref": (1e-3, 1 - 1e-3), "s": (1e2, 1e7)}  # a, or w_p / 2 pi in Hz
TONE_RE = re.compile(r"^fit_f(\d) = (\S+)\s*$")


class FitError(RuntimeError):
    """A record of the fit bench is missing, garbled or not coherent, or a fit has no minimum."""


def record_us(f_hz: float) -> tuple[float, float]:
    """(start, length) of a tone's record in us."""
    return SETTLE_US, RECORD_TONE_PERIODS / f_hz * 1e6


def deck(header: Path | None, netlist: Path | None, code: int, cell_lines: list[str] | None = None,
         settings: simulator.Settings | None = None) -> str:
    """The bench's deck at its simulator settings (orctile.design.simulator) unless `settings` are given (the settings
    study)."""
    settings = settings or simulator.of("fit")
    bits = trim.code_bits(code)
    lines = ["fit: the integrator at five tones, 1 Vpp, VOUT and VIN written over one tone period (written by "
             "orctile.measure.fit)",
             f'.include "{header}"' if header else "",
             *(cell_lines if cell_lines is not None else [f'.include "{netlist}"']),
             f".param cl_pf={LOAD_PF:g} fin={TONES_HZ[0]:g}",
             f"Vin vin 0 SIN({{vdd/2}} {AMPLITUDE_V:g} {{fin}} 0 0 0)",
             *[f"Vtrim{b} trim{b} 0 {{vdd*{bit}}}" for b, bit in zip((2, 1, 0), bits)],
             *trim.dut_lines(settings),
             ".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames"]
    for i, f in enumerate(TONES_HZ):
        start, length = record_us(f)
        lines += [f"alterparam fin = {f:g}", "reset",
                  # saved from 0.1 us before the record to 0.1 us after it, so the grid lies inside the data
                  f"tran 2n {start + length + 0.1:.6g}u {start - 0.1:.6g}u {settings.tmax_ns:g}n",
                  f"wrdata fit_tone{i}.data v(vin) v(vout)",
                  f"let fit_f{i} = @vin[sin][2]", f"print fit_f{i}"]
    return "\n".join(lines + ["echo fit_done = 1", ".endc", ".end"]) + "\n"


def grid(f_hz: float) -> np.ndarray:
    """The record's uniform grid in s: midpoints of N equal steps over whole tone periods."""
    start, length = record_us(f_hz)
    n = max(2, round(length * 1e3 / GRID_NS))
    return (start + (np.arange(n) + 0.5) * length / n) * 1e-6


def read_record(path: Path, f_hz: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(t, VIN, VOUT) of one wrdata file on the tone's grid; fails on a missing file, a garbled or unordered row, or
    data that does not cover the record."""
    try:
        rows = path.read_text().splitlines()
    except OSError as e:
        raise FitError(f"no record {path.name}: {e}") from None
    if not rows or rows[0].split() != ["time", "v(vin)", "v(vout)"]:
        raise FitError(f"{path.name}: no header 'time v(vin) v(vout)'")
    try:
        data = np.array([[float(x) for x in r.split()] for r in rows[1:]])
    except ValueError:
        raise FitError(f"{path.name}: a row is not three numbers") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 2 or not np.isfinite(data).all():
        raise FitError(f"{path.name}: rows are not three finite numbers")
    t = grid(f_hz)
    if np.any(np.diff(data[:, 0]) < 0) or data[0, 0] > t[0] or data[-1, 0] < t[-1]:
        raise FitError(f"{path.name}: times out of order or not covering {t[0] * 1e6:.3f} to {t[-1] * 1e6:.3f} us")
    return t, np.interp(t, data[:, 0], data[:, 1]), np.interp(t, data[:, 0], data[:, 2])


def response(t: np.ndarray, vin: np.ndarray, vout: np.ndarray, f_hz: float) -> complex:
    """H(f) = phasor(VOUT)/phasor(VIN) over whole tone periods; fails unless VIN is the tone of 0.5 V."""
    try:
        p_in, p_out = hold.phasor(vin, t, f_hz), hold.phasor(vout, t, f_hz)
    except ValueError as e:
        raise FitError(str(e)) from None
    tone = np.mean(vin) + np.real(p_in * np.exp(2j * np.pi * f_hz * t))
    if abs(abs(p_in) / AMPLITUDE_V - 1) > VIN_TOL or np.sqrt(np.mean((vin - tone) ** 2)) > VIN_TOL * AMPLITUDE_V:
        raise FitError(f"VIN is not a {f_hz / 1e3:g} kHz tone of {AMPLITUDE_V:g} V over the record "
                       f"(phasor {abs(p_in):.4g} V)")
    return p_out / p_in


def step_moments(t: np.ndarray, vout: np.ndarray) -> tuple[float, float]:
    """(sum_n s_n D_n, sum_n s_n^2) over the record's whole clock periods from its start: D_n = int (y_n - VOUT) dt
    over period n, y_n the held value HELD_BEFORE_END_NS before the period's end, s_n = y_n - y_n-1. Their ratio is
    the step delay."""
    dt = t[1] - t[0]
    period = np.floor((t - (t[0] - dt / 2)) / PERIOD_S + 1e-9).astype(int)
    whole = int(np.floor((t[-1] - t[0] + dt) / PERIOD_S + 1e-9))
    back = round(HELD_BEFORE_END_NS * 1e-9 / dt)
    y = np.array([vout[np.nonzero(period == n)[0][-1] - back] for n in range(whole)])
    short = np.array([np.sum(y[n] - vout[period == n]) * dt for n in range(whole)])
    steps = np.diff(y)
    return float(np.sum(steps * short[1:])), float(np.sum(steps ** 2))


def step_delay_s(moments: list[tuple[float, float]]) -> float:
    """The step delay pooled over records; fails outside [0, T/2) or without steps."""
    num, den = (sum(m[k] for m in moments) for k in (0, 1))
    if not den > 0:
        raise FitError("VOUT takes no steps over the records")
    d = num / den
    if not 0 <= d < PERIOD_S / 2:
        raise FitError(f"VOUT's steps sit {d * 1e9:.1f} ns after the samples, outside phi-bar (0 to "
                       f"{PERIOD_S / 2 * 1e9:g} ns)")
    return d


def read_run(log: str, work: Path) -> tuple[np.ndarray, float]:
    """(measured H at TONES_HZ, step delay in s) from a run's output and its records; fails on a run cut short, a
    tone printed twice, missing or other than asked, or a bad record."""
    if "fit_done = 1" not in log:
        raise FitError("the run did not reach its end (no fit_done = 1)")
    applied: dict[int, float] = {}
    for line in log.splitlines():
        m = TONE_RE.match(line.strip())
        if m:
            try:
                value = float(m.group(2))
            except ValueError:
                raise FitError(f"{line.strip()} is not a number") from None
            if int(m.group(1)) in applied:
                raise FitError(f"tone {m.group(1)} printed twice")
            applied[int(m.group(1))] = value
    h, moments = [], []
    for i, f in enumerate(TONES_HZ):
        if i not in applied or not math.isclose(applied[i], f, rel_tol=1e-9):
            raise FitError(f"transient {i} ran VIN at {applied.get(i, 'no printed frequency')}, not {f:g} Hz")
        t, vin, vout = read_record(work / f"fit_tone{i}.data", f)
        h.append(response(t, vin, vout, f))
        moments.append(step_moments(t, vout))
    return np.array(h), step_delay_s(moments)


def shape(form: str, f_hz: np.ndarray, pole: float, delay_s: float = 0.0) -> np.ndarray:
    """A form at unit gain b: pole a for "z" and "zref" (held, steps delay_s after the samples), w_p / 2 pi in Hz for
    "s"."""
    f = np.asarray(f_hz, dtype=float)
    if form == "s":
        return 1 / (1 + 1j * f / pole)
    held = hold.hold_response(f, PERIOD_S) * np.exp(-2j * np.pi * f * delay_s)
    return hold.z_pole(f, pole, 1.0, PERIOD_S, {"z": 0, "zref": 1}[form]) * held


def model(form: str, f_hz: np.ndarray, pole: float, b: float, delay_s: float = 0.0) -> np.ndarray:
    return b * shape(form, f_hz, pole, delay_s)


def residual(h: np.ndarray, m: np.ndarray) -> float:
    """sqrt(sum |H - model|^2) over the tones, V/V."""
    return float(np.sqrt(np.sum(np.abs(np.asarray(h) - np.asarray(m)) ** 2)))


@dataclass(frozen=True)
class Fit:
    form: str
    pole: float  # a, or w_p / 2 pi in Hz
    b: float
    residual: float

    @property
    def gain(self) -> float:
        """DC gain: b/(1 - a) for the z forms (the hold is 1 at DC), b for s."""
        return self.b if self.form == "s" else self.b / (1 - self.pole)

    @property
    def f3db_khz(self) -> float:
        if self.form == "s":
            return self.pole / 1e3
        try:
            return sizing.f3db_hz(self.pole) / 1e3  # |b/(z - a)| = |b z/(z - a)|: the lf bench's formula (DR11)
        except sizing.SizingError as e:
            raise FitError(f"{self.form}: {e}") from None


def fit_form(form: str, f_hz: np.ndarray, h: np.ndarray, delay_s: float = 0.0) -> Fit:
    """Free real gain b and pole: a grid over the pole (log for s), refined between the best point's neighbours, b by
    linear least squares at each pole. Fails when the best pole lies at the end of its range."""
    h = np.asarray(h, dtype=complex)

    def fitted(u: float) -> tuple[float, float]:
        g = shape(form, f_hz, math.exp(u) if form == "s" else u, delay_s)
        b = float(np.real(np.vdot(g, h)) / np.real(np.vdot(g, g)))
        return residual(h, b * g), b

    lo, hi = POLE_RANGE[form]
    us = np.linspace(math.log(lo), math.log(hi), 601) if form == "s" else np.linspace(lo, hi, 601)
    k = int(np.argmin([fitted(u)[0] for u in us]))
    if k in (0, len(us) - 1):
        raise FitError(f"the {form} form's best pole lies at the end of its range")
    best = minimize_scalar(lambda u: fitted(u)[0], bounds=(us[k - 1], us[k + 1]), method="bounded",
                           options={"xatol": 1e-12})
    res, b = fitted(best.x)
    return Fit(form, math.exp(best.x) if form == "s" else float(best.x), b, res)


def figures(h: np.ndarray, code: int, delay_s: float = 0.0, f_hz: tuple[float, ...] = TONES_HZ) -> list[str]:
    fits = {form: fit_form(form, np.array(f_hz), h, delay_s) for form in FORMS}
    z, zref, s = fits["z"], fits["zref"], fits["s"]
    lines = [f"fit_f3db_khz = {z.f3db_khz:.6g}", f"follows_s = {int(s.residual < zref.residual)}",
             f"z_beats_s = {int(z.residual < s.residual)}",
             *[f"residual_{k} = {v.residual:.6g}" for k, v in fits.items()],
             *[f"gain_{k} = {v.gain:.6g}" for k, v in fits.items()],
             f"f3db_zref_khz = {zref.f3db_khz:.6g}", f"f3db_s_khz = {s.f3db_khz:.6g}",
             f"a_z = {z.pole:.6g}", f"b_z = {z.b:.6g}", f"a_zref = {zref.pole:.6g}", f"b_zref = {zref.b:.6g}",
             f"step_delay_ns = {delay_s * 1e9:.6g}",
             f"f3db_z_no_delay_khz = {fit_form('z', np.array(f_hz), h).f3db_khz:.6g}"]
    for f, v in zip(f_hz, h):
        lines += [f"mag_{f / 1e3:g}k = {abs(v):.6g}", f"phase_{f / 1e3:g}k_deg = {math.degrees(np.angle(v)):.6g}"]
    return lines + [f"trim_code = {code}"]


def main() -> int:
    try:
        env = fingers.bench_env(trim.command_env())
        code = trim.corner_code(env.corner)
        for old in env.run_dir.glob("fit_tone*.data"):  # a record left by an earlier run must not stand in for this one's
            old.unlink()
        log = trim.run(deck(env.header, env.netlist, code), env.run_dir, env.spiceinit, "fit")
        h, delay_s = read_run(log, env.run_dir)
        lines = figures(h, code, delay_s)
    except (trim.TrimError, FitError, fingers.FingerError) as e:
        print(f"fit: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
