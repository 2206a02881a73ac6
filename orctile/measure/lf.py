"""The lf bench: the integrator's low-frequency gain and -3 dB frequency after trim (architecture section 6; design
review DR6, DR12, IR3, IR5, IR6).

    python -m orctile.measure.lf      (a signoff command bench, cell sc_integrator: once per corner and sample)

Writes orctile.design.trim's deck with signoff's header and cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) into
$SIGNOFF_DIR, runs it, and from the samples it printed recomputes each level (geometric extrapolation), the gains,
the pole a of each load (the mean of its two step levels' a) and f3db from cos(wT) = (1 + a^2 - 2(1-a)^2)/(2a).
The code that the control block picked must equal the one recomputed here, or the run fails.

Prints `name = number` lines: gain and f3db_khz, each the value of the two VOUT loads (0 and 5 pF) that lies farther
from the centre of its row's window in the specification (IR6); gain_untrimmed (code 4, 5 pF); trim_code and
trim_at_end; offset_mv (VOUT - VREF with VIN at VREF, 0 pF, trimmed); and gain_5p, gain_0p, f3db_5p_khz,
f3db_0p_khz, gain_code0 and trim_step (the gain of one code step), which no row judges. Exits 1, printing no figure,
when the run fails or what it printed is missing, garbled or out of range.
"""
from __future__ import annotations

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from orctile.design import sizing, trim
from orctile.measure import fingers

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "integrator.limits.toml"


class LfError(RuntimeError):
    """A level, a pole or a print of the lf bench is missing or out of range."""


def level(y: list[float], a: float | None = None) -> tuple[float, float]:
    """(settled level, a) of four samples of a first-order decay: a = sqrt(d3/d1) unless given, level =
    y3 + d3 a/(1 - a). Fails unless 0 < a < 1."""
    if len(y) != trim.SAMPLES:
        raise LfError(f"a level needs {trim.SAMPLES} samples, got {len(y)}")
    d1, d3 = y[1] - y[0], y[3] - y[2]
    if a is None:
        if d1 == 0 or not 0 < d3 / d1 < 1:
            raise LfError(f"samples {y} do not decay geometrically (d1 {d1:.3g}, d3 {d3:.3g})")
        a = math.sqrt(d3 / d1)
    if not 0 < a < 1:
        raise LfError(f"pole ratio {a} is outside (0, 1)")
    return y[3] + d3 * a / (1 - a), a


def f3db_khz(a: float) -> float:
    """cos(wT) = (1 + a^2 - 2(1-a)^2)/(2a) at fs = 500 kHz (the sizing report's formula, DR11)."""
    try:
        return sizing.f3db_hz(a) / 1e3
    except sizing.SizingError as e:
        raise LfError(str(e)) from None


def farther(values: dict[float, float], centre: float) -> tuple[float, float]:
    """(load, value) of the value farther from `centre`; a tie takes the heavier load."""
    if not values:
        raise LfError("no load was measured")
    load = max(values, key=lambda k: (abs(values[k] - centre), k))
    return load, values[load]


def window_centre(row: str, limits: Path = LIMITS) -> float:
    """Centre of a two-sided row of the specification."""
    try:
        rows = {r["name"]: r for r in tomllib.loads(limits.read_text())["spec"]}
        return (rows[row]["min"] + rows[row]["max"]) / 2
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        raise LfError(f"no two-sided row {row} in {limits}: {e}") from None


def samples(printed: dict[str, float], t: int, lvl: int) -> list[float]:
    try:
        return [printed[f"lf_t{t}_l{lvl}_y{n}"] for n in range(trim.SAMPLES)]
    except KeyError as e:
        raise LfError(f"the run printed no {e.args[0]}") from None


@dataclass
class Figures:
    gain: float
    f3db_khz: float
    gain_untrimmed: float
    trim_code: int
    trim_at_end: int
    offset_mv: float
    offset_5p_mv: float
    offset_0p_mv: float
    gain_5p: float
    gain_0p: float
    f3db_5p_khz: float
    f3db_0p_khz: float
    gain_code0: float
    trim_step: float

    def lines(self) -> list[str]:
        return [f"{k} = {v:.6g}" for k, v in vars(self).items()]


def figures(printed: dict[str, float], gain_centre: float, f3db_centre: float) -> Figures:
    """The bench's figures from the run's prints (orctile.design.trim's transients and levels); fails where the
    control block's code differs from the one recomputed from its samples."""
    plus4, a4 = level(samples(printed, 1, 1))
    offset, _ = level(samples(printed, 1, 0), a4)  # VIN at VREF: extrapolated with the + level's ratio
    minus0, _ = level(samples(printed, 1, 2))
    g4, g0 = (plus4 - offset) / trim.STEP_V, (offset - minus0) / trim.STEP_V
    choice = trim.choose(g4, g0)
    try:
        picked, at_end, vref = printed["lf_code"], printed["lf_at_end"], printed["lf_vref"]
    except KeyError as e:
        raise LfError(f"the run printed no {e.args[0]}") from None
    if picked != choice.code or bool(at_end) != choice.at_end:
        raise LfError(f"the routine picked code {picked:g} (at_end {at_end:g}); its samples give {choice.code} "
                      f"(at_end {int(choice.at_end)})")
    plus_c, a5 = level(samples(printed, 2, 0))
    minus_c, a0 = level(samples(printed, 3, 1))
    offset_0p, _ = level(samples(printed, 3, 0), a0)
    gains = {5.0: (plus_c - offset) / trim.STEP_V, 0.0: (offset_0p - minus_c) / trim.STEP_V}
    poles = {5.0: f3db_khz(a5), 0.0: f3db_khz(a0)}
    offsets = {5.0: (offset - vref) * 1e3, 0.0: (offset_0p - vref) * 1e3}
    return Figures(gain=farther(gains, gain_centre)[1], f3db_khz=farther(poles, f3db_centre)[1], gain_untrimmed=g4,
                   trim_code=choice.code, trim_at_end=int(choice.at_end), offset_mv=farther(offsets, 0.0)[1],
                   offset_5p_mv=offsets[5.0], offset_0p_mv=offsets[0.0],
                   gain_5p=gains[5.0], gain_0p=gains[0.0], f3db_5p_khz=poles[5.0], f3db_0p_khz=poles[0.0],
                   gain_code0=g0, trim_step=choice.step)


def main() -> int:
    try:
        env = fingers.bench_env(trim.command_env())
        log = trim.run(trim.deck(env.header, env.netlist), env.run_dir, env.spiceinit)
        result = figures(trim.read(log), window_centre("gain_lf"), window_centre("pole_3db"))
    except (trim.TrimError, LfError, fingers.FingerError) as e:
        print(f"lf: {e}", file=sys.stderr)
        return 1
    print("\n".join(result.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
