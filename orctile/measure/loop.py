"""Post script of the loop bench: phase margin and unity-gain frequency of the op-amp's loop from Tian's probe
(architecture section 6, the loop bench; design review DR3, DR4, LR1, LR2, LR5, SR1).

    python -m orctile.measure.loop [DIR]     (DIR defaults to $SIGNOFF_DIR, the run folder)

The deck's convention (tests/cases/loop/two_pole_loop.sp follows it):

- Probe at the op-amp output, between the output pin X and everything it drives, Y (feedback network, VOUT load):
      Vprobe X Y DC 0 AC 0
      Iprobe 0 X DC 0 AC 0      (its current flows into X, the + node of Vprobe)
- Four cases, each set by `alter` on the switch drives and the load: int_0p, int_5p (the integrating phase's network,
  phi-bar, VOUT loads 0 and 5 pF) and hold_0p, hold_5p (the holding phase's network, phi: C_I alone across the
  op-amp, LR1).
- After `set wr_singlescale` and `set wr_vecnames`, for each CASE, after its alters, into the run folder:
      op
      print v(X) v(VREF) v(VDD) > loop_CASE_op.txt          three `name = number` lines, in this order
      alter @Vprobe[acmag] = 1  and  alter @Iprobe[acmag] = 0
      ac dec 20 1 10G                                         (from about 1 Hz; at least 10 points a decade)
      wrdata loop_CASE_vinj.txt v(X) v(Y) i(Vprobe)           voltage injection
      alter @Vprobe[acmag] = 0  and  alter @Iprobe[acmag] = 1
      ac dec 20 1 10G
      wrdata loop_CASE_iinj.txt v(X) v(Y) i(Vprobe)           current injection
  Each AC file is a header line (frequency, then each complex vector's name twice) and rows of the frequency and the
  real and imaginary parts of v(X), v(Y) and i(Vprobe). VREF must be VDD/2 (architecture section 5).

Loop gain, with A = v(X), B = i(Vprobe) of the voltage run and C = v(X), D = i(Vprobe) of the current run:
    K = 2 (B C - A D) + A + D,   T = K / (1 - K)
(Tian's two-injection result in this orientation; for a one-way amplifier it is the return ratio whichever side
of the probe the amplifier sits; tests/test_loop.py checks it both ways). T is positive at DC for negative feedback.
Phase margin = 180 deg + phase(T) at the first frequency where |T| falls through 1 (interpolated in log f and
log |T|). The phase is continuous from the sweep's first point, where it must lie within +-90 deg; a step of more
than 90 deg between two points (a resonance the sweep does not resolve, LR2) is taken downward at a peak of |T| (a
pole pair) and upward at a notch (a zero pair). A stable two-pole loop at 60 deg reads +60; a loop whose crossover
phase is -200 deg reads -20 (DR4), and is printed, not failed (LR5).

Prints `name = number` lines: pm_int_0p_deg, pm_int_5p_deg, pm_hold_0p_deg, pm_hold_5p_deg; pm_deg and pm_hold_deg,
the worse load of each phase; ugf_mhz, the unity-gain frequency of the case that sets pm_deg; vout_op, the DC level in
V of v(X) of the case farthest from VREF, and vout_op_dev_mv, that case's v(X) - VREF in mV. Exits 1 with a message,
printing no figure, when a file is missing or garbled, when the probe's readings contradict the convention, when
v(X) of a case lies outside VREF +-0.1 V (DR3), or when the sweep ends with |T| above 1, or short of 10 GHz with |T|
above 0.1 (LR5: a bench error, not a margin).
"""
from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CASES = ("int_0p", "int_5p", "hold_0p", "hold_5p")  # phase network (LR1) x VOUT load 0 and 5 pF (SR1)
VREF_WINDOW_V = 0.1  # vout_op within VREF +-0.1 V (DR3)
MID_SUPPLY_TOL_V = 1e-3  # VREF is VDD/2 (architecture section 5)
SWEEP_END_HZ = 10e9  # the sweep reaches 10 GHz (LR5) ...
T_END_MAX = 0.1  # ... or ends where |T| < 0.1
MAX_STEP_RATIO = 10 ** (1 / 10)  # at least 10 points a decade at the crossover
JUMP_DEG = 90.0  # a phase step above this between two points is a resonance the sweep does not resolve (LR2)
MIN_CURVATURE = 0.05  # natural-log units of |T|: below it a jump is neither a peak nor a notch
PROBE_TOL = 1e-6  # relative: v(X) - v(Y) is 1 in the voltage run and 0 in the current run
MIN_POINTS = 10


class BenchError(RuntimeError):
    """An input the post script can't use, or a loop that gives no margin."""


@dataclass(frozen=True)
class Case:
    """One case's readings: margin, unity-gain frequency, the op-amp output's DC level and the reference."""
    pm_deg: float
    ugf_hz: float
    vout_v: float
    vref_v: float

    @property
    def dev_v(self) -> float:
        return self.vout_v - self.vref_v


# ------------------------------------------------------------------------------------------------- the loop gain

def tian_loop_gain(a: np.ndarray, b: np.ndarray, c: np.ndarray, d: np.ndarray) -> np.ndarray:
    """T from v(X) (a, c) and i(Vprobe) (b, d) of the voltage (a, b) and current (c, d) injection runs."""
    k = 2 * (b * c - a * d) + a + d
    return k / (1 - k)


def continuous_phase_deg(t: np.ndarray) -> np.ndarray:
    """Phase of T in degrees, continuous from the first point (taken within +-90 deg); steps over JUMP_DEG go down
    at a peak of |T| and up at a notch (LR2)."""
    first = math.degrees(np.angle(t[0]))
    if abs(first) >= 90:
        raise BenchError(f"the loop gain's phase is {first:.1f} deg at the sweep's first point, not within +-90 deg: "
                         "no negative feedback there, so the phase has no anchor")
    step = np.degrees(np.angle(t[1:] / t[:-1]))  # each in (-180, 180]
    log_mag = np.log(np.abs(t))
    for k in np.flatnonzero(np.abs(step) > JUMP_DEG):  # a jump between points k and k + 1
        if k < 1 or k + 2 >= len(t):
            raise BenchError(f"the phase jumps {step[k]:.0f} deg at the sweep's end points: its direction is "
                             "undecided")
        curvature = (log_mag[k + 2] - log_mag[k + 1]) - (log_mag[k] - log_mag[k - 1])
        if abs(curvature) < MIN_CURVATURE:
            raise BenchError(f"the phase jumps {step[k]:.0f} deg at point {k} with neither a peak nor a notch of |T|:"
                             " its direction is undecided")
        if curvature < 0 and step[k] > 0:  # a peak: a pole pair lags by 180 deg
            step[k] -= 360
        elif curvature > 0 and step[k] < 0:  # a notch: a zero pair leads by 180 deg
            step[k] += 360
    return first + np.concatenate(([0.0], np.cumsum(step)))


def margin(f_hz: np.ndarray, t: np.ndarray) -> tuple[float, float]:
    """(phase margin in deg, unity-gain frequency in Hz) at the first point where |T| falls through 1."""
    f_hz, t = np.asarray(f_hz, dtype=float), np.asarray(t, dtype=complex)
    if len(f_hz) != len(t) or len(t) < MIN_POINTS:
        raise BenchError(f"a sweep of {len(t)} points, fewer than {MIN_POINTS} or unequal to its frequencies")
    mag = np.abs(t)
    if not np.all(mag > 0):
        raise BenchError("|T| is zero at some frequency")
    if mag[0] < 1:
        raise BenchError(f"|T| = {mag[0]:.3g} at the sweep's first point ({f_hz[0]:.3g} Hz): already below unity")
    if f_hz[-1] < SWEEP_END_HZ * (1 - 1e-9) and mag[-1] >= T_END_MAX:
        raise BenchError(f"the sweep ends at {f_hz[-1]:.3g} Hz with |T| = {mag[-1]:.3g}: short of "
                         f"{SWEEP_END_HZ:.0e} Hz and of |T| < {T_END_MAX}")
    below = np.flatnonzero(mag < 1)
    if not len(below):
        raise BenchError(f"|T| = {mag[-1]:.3g} at the sweep's end ({f_hz[-1]:.3g} Hz): the loop never falls below "
                         "unity, a bench error, not a margin")
    k = below[0]
    if f_hz[k] / f_hz[k - 1] > MAX_STEP_RATIO:
        raise BenchError(f"the sweep steps from {f_hz[k - 1]:.3g} to {f_hz[k]:.3g} Hz at the crossover: fewer than "
                         "10 points a decade")
    phase = continuous_phase_deg(t)
    frac = math.log(mag[k - 1]) / (math.log(mag[k - 1]) - math.log(mag[k]))
    ugf_hz = math.exp(math.log(f_hz[k - 1]) + frac * math.log(f_hz[k] / f_hz[k - 1]))
    return 180.0 + phase[k - 1] + frac * (phase[k] - phase[k - 1]), ugf_hz


# ------------------------------------------------------------------------------------------------- the files

def _finite(text: str, where: str) -> float:
    try:
        x = float(text)
    except ValueError:
        raise BenchError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(x):
        raise BenchError(f"{where}: '{text}' is not a finite number")
    return x


def _text(path: Path) -> str:
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_ac(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """(f, v(X), v(Y), i(Vprobe)) of one AC file written by wrdata with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in _text(path).splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    head = lines[0]
    if len(head) != 7 or head[0] != "frequency" or any(head[i] != head[i + 1] for i in (1, 3, 5)):
        raise BenchError(f"{path}: header '{' '.join(head)}' is not frequency and three complex vectors "
                         "(set wr_singlescale, set wr_vecnames; wrdata FILE v(X) v(Y) i(Vprobe))")
    rows = []
    for no, row in enumerate(lines[1:], start=2):
        if len(row) != 7:
            raise BenchError(f"{path} line {no}: {len(row)} columns, not 7")
        rows.append([_finite(x, f"{path} line {no}") for x in row])
    if len(rows) < MIN_POINTS:
        raise BenchError(f"{path}: {len(rows)} points, fewer than {MIN_POINTS}")
    data = np.array(rows)
    f = data[:, 0]
    if f[0] <= 0 or not np.all(np.diff(f) > 0):
        raise BenchError(f"{path}: frequencies are not positive and rising")
    return f, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4], data[:, 5] + 1j * data[:, 6]


def read_op(path: Path) -> tuple[float, float, float]:
    """(v(X), v(VREF), v(VDD)) from the three `name = number` lines of one operating point."""
    lines = [line for line in _text(path).splitlines() if line.strip()]
    if len(lines) != 3 or any(line.count("=") != 1 for line in lines):
        raise BenchError(f"{path}: not three 'name = number' lines (print v(X) v(VREF) v(VDD) > FILE)")
    vout, vref, vdd = (_finite(line.split("=")[1].strip(), f"{path} line {no}")
                       for no, line in enumerate(lines, start=1))
    return vout, vref, vdd


def case_loop_gain(folder: Path, case: str) -> tuple[np.ndarray, np.ndarray]:
    """(f, T) of one case from its two AC files, after checking that each run is the injection it is named."""
    vinj, iinj = folder / f"loop_{case}_vinj.txt", folder / f"loop_{case}_iinj.txt"
    f, ax, ay, b = read_ac(vinj)
    f2, cx, cy, d = read_ac(iinj)
    if len(f) != len(f2) or not np.allclose(f, f2, rtol=1e-9, atol=0):
        raise BenchError(f"{vinj} and {iinj} hold different frequencies")
    if np.any(np.abs(ax - ay - 1) > PROBE_TOL * np.maximum(1, np.maximum(abs(ax), abs(ay)))):
        raise BenchError(f"{vinj}: v(X) - v(Y) is not 1: not the voltage-injection run of Vprobe X Y AC 1")
    if np.any(np.abs(cx - cy) > PROBE_TOL * np.maximum(abs(cx), abs(cy))):
        raise BenchError(f"{iinj}: v(X) differs from v(Y): not the current-injection run (Vprobe AC 0)")
    return f, tian_loop_gain(ax, b, cx, d)


def read_case(folder: Path, case: str) -> Case:
    """One case: its operating point inside the window, then its margin."""
    op = folder / f"loop_{case}_op.txt"
    vout, vref, vdd = read_op(op)
    if abs(vref - vdd / 2) > MID_SUPPLY_TOL_V:
        raise BenchError(f"{op}: VREF = {vref:.4f} V is not VDD/2 = {vdd / 2:.4f} V")
    if abs(vout - vref) > VREF_WINDOW_V:
        raise BenchError(f"{case}: vout_op = {vout:.4f} V lies {1e3 * (vout - vref):+.1f} mV from VREF = "
                         f"{vref:.4f} V, outside +-{1e3 * VREF_WINDOW_V:.0f} mV (DR3)")
    f, t = case_loop_gain(folder, case)
    try:
        pm_deg, ugf_hz = margin(f, t)
    except BenchError as err:
        raise BenchError(f"{case}: {err}") from None
    return Case(pm_deg, ugf_hz, vout, vref)


def figures(cases: dict[str, Case]) -> dict[str, float]:
    """The printed figures: each case's margin, the worse load of each phase, ugf of pm_deg's case, the worst vout."""
    out = {f"pm_{c}_deg": cases[c].pm_deg for c in CASES}
    worst_int = min(("int_0p", "int_5p"), key=lambda c: cases[c].pm_deg)
    worst_hold = min(("hold_0p", "hold_5p"), key=lambda c: cases[c].pm_deg)
    out["pm_deg"] = cases[worst_int].pm_deg
    out["pm_hold_deg"] = cases[worst_hold].pm_deg
    out["ugf_mhz"] = cases[worst_int].ugf_hz / 1e6
    farthest = max(CASES, key=lambda c: abs(cases[c].dev_v))
    out["vout_op"] = cases[farthest].vout_v
    out["vout_op_dev_mv"] = 1e3 * cases[farthest].dev_v
    return out


def measure(folder: Path) -> dict[str, float]:
    """All four cases of one run folder; raises BenchError on the first fault."""
    if not folder.is_dir():
        raise BenchError(f"the run folder {folder} is missing")
    return figures({c: read_case(folder, c) for c in CASES})


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    try:
        if len(args) > 1:
            raise BenchError("usage: python -m orctile.measure.loop [DIR]")
        folder = args[0] if args else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("no run folder: give DIR or set $SIGNOFF_DIR")
        result = measure(Path(folder))
    except BenchError as err:
        print(f"loop: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
