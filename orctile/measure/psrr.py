"""The psrr bench: the integrator's low-frequency supply rejection (architecture sections 5.8 and 6; design review NR1,
NR2).

    python -m orctile.measure.psrr      (a signoff command bench, cell sc_integrator: once per corner)

Writes its deck with signoff's header and the cells with their parallel fingers merged (orctile.measure.fingers) into
$SIGNOFF_DIR and runs it: the committed trim table's code for the corner (IR7; at a crossing's own corner the
crossings' table, orctile.design.trim.corner_code), one transient per VOUT load (5 pF, then
0 pF), each a row of four levels of the lf bench's length (orctile.design.trim: LEVEL_PERIODS periods, four samples at
the ends of phi-bar):
    0. VIN at VREF, VDD at the corner's value (the offset level);
    1. VDD + STEP_V;
    2. VDD - STEP_V;
    3. VDD back at the corner's value, VIN at VREF + 0.25 V (the lf bench's step: the gain and the load's pole ratio).
VIN steps over 10 ns inside the phi-bar of a level's first period, as in the lf bench: it is sampled in the phi that
follows and reaches VOUT in the next phi-bar. VDD reaches VOUT at once, so it steps 1 us later, inside that phi (the
instant at which the lf bench changes the code), after the last sample of the level before. VREF, the bias current
and CLK's levels stay at the corner's values: VREF and IBIAS come from the chip's reference, not from VDD, and CLK
from its clock. TRIM is held at the corner's VDD too (a static code). The clock generator and every switch inside
the block run from VDD, so their swing follows it. VOUT's samples are read in the control language by linear
interpolation between the two time points about each instant, as `meas ... find at=` reads them, since meas keeps its
result to seven digits (1 uV at VOUT, a quarter of a percent of the move near 49 dB).

Near 49 dB the whole output move is 0.44 mV (NR2), too small for a level's own decay to be read, so each level is
extrapolated with the same load's VIN-step ratio (orctile.measure.lf.level, whose ratio the step's own samples give):
the block's response to a supply step is the same first-order recursion as to an input step, with the pole of
C_I/(C_F + C_I). Then, for each load L and sign s,

    gain_L = (level 3 - level 0) / 0.25 V,  dvout_dvdd_L_s = (level 1 or 2 - level 0) / (+STEP_V or -STEP_V),
    psrr_L_s = 20 log10(gain_L / |dvout_dvdd_L_s|)

Prints `name = number` lines: psrr_db (the lowest of the four), psrr_5p_plus_db, psrr_5p_minus_db, psrr_0p_plus_db,
psrr_0p_minus_db, dvout_dvdd_5p_plus, dvout_dvdd_5p_minus, dvout_dvdd_0p_plus, dvout_dvdd_0p_minus (V/V, signed),
gain_5p, gain_0p (the gains used), offset_5p_mv, offset_0p_mv (level 0 less VREF), step_vdd_mv and trim_code. Exits 1,
printing no figure, when the corner has no row in the trim table, the run fails, or what it printed is missing,
garbled or out of range.
"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from orctile.design import simulator, trim
from orctile.measure import fingers
from orctile.measure.lf import LfError, level

STEP_V = 0.05  # VDD's step from its corner value (architecture section 6); a larger one only where shown linear
LOADS_PF = (5.0, 0.0)
LEVELS = 4  # offset, VDD +, VDD -, VIN step
VIN_LEVEL = 3
# Samples print to 10 digits (1 nV at VOUT) and a level's extrapolation scales their error by about 1/(1 - a): a move
# under 10 nV is not read (about 140 dB at 50 mV)
RESOLUTION_V = 1e-8
PRINT_RE = re.compile(r"^(psrr_\w+) = (\S+)\s*$")


class PsrrError(RuntimeError):
    """The run failed, or what it printed is missing, garbled or out of range."""


def tag(load: float) -> str:
    return f"{load:g}p"


def vdd_wave(step_v: float = STEP_V) -> str:
    """VDD's source: the corner's vdd, then + and - step_v, then back, each inside phi of the level's first period,
    where the lf bench changes the code: after the last sample of the level before, and a period before the first
    sample of its own."""
    names = ["vdd", f"vdd+{step_v:g}", f"vdd-{step_v:g}", "vdd"]
    return trim._steps(names[0], names, trim.CODE_AFTER_FALL_US)


def vin_wave() -> str:
    names = ["vdd/2"] * VIN_LEVEL + [f"vdd/2+{trim.STEP_V:g}"]
    return trim._steps(names[0], names, trim.VIN_AFTER_FALL_US)


def sample_lines(name: str, ts_us: float) -> list[str]:
    """Control lines that print VOUT at ts_us as `name`, interpolated linearly between the two time points about it
    (as `meas tran ... find v(vout) at=` does, whose result the control language keeps to seven digits, 1 uV here:
    near 49 dB the whole move is 0.44 mV)."""
    return [f"let ts = {ts_us:.6g}u", "let n = length(time)", "let k = floor(n - mean(time ge ts) * n + 0.5)",
            "let k0 = k - 1", "let t1 = time[$&k]", "let t0 = time[$&k0]", "let v1 = v(vout)[$&k]",
            "let v0 = v(vout)[$&k0]", f"let {name} = v0 + (v1 - v0) * (ts - t0) / (t1 - t0)", f"print {name}"]


def deck(header: Path | None, netlist: Path | None, code: int, cell_lines: list[str] | None = None,
         settings: simulator.Settings | None = None, step_v: float = STEP_V) -> str:
    """The bench's deck at its simulator settings (orctile.design.simulator) unless `settings` are given (the settings
    study); `cell_lines` in place of the netlist for the tests."""
    settings = settings or simulator.of("psrr")
    bits = trim.code_bits(code)
    lines = ["psrr: the integrator's output against VDD steps of +-50 mV (written by orctile.measure.psrr)",
             f'.include "{header}"' if header else "",
             *(cell_lines if cell_lines is not None else [f'.include "{netlist}"']),
             ".param cl_pf=5",
             f"Vin vin 0 {vin_wave()}",
             "* the code is static: TRIM held at the corner's VDD, as VREF, CLK's levels and IBIAS",
             *[f"Vtrim{b} trim{b} 0 {{vdd*{bit}}}" for b, bit in zip((2, 1, 0), bits)],
             *trim.dut_lines(settings, vdd_wave(step_v)),
             ".control", "set num_threads=1", "set numdgt=10"]
    for load in LOADS_PF:
        lines += [f"alterparam cl_pf = {load:g}", "reset",
                  f"tran 2n {trim.tstop_us(LEVELS):g}u 0 {settings.tmax_ns:g}n"]
        for lvl in range(LEVELS):
            for n, ts in enumerate(trim.sample_times_us(lvl)):
                lines += sample_lines(f"psrr_l{tag(load)}_v{lvl}_y{n}", ts)
        lines += [f"let psrr_l{tag(load)}_vref = v(vref)[0]", f"print psrr_l{tag(load)}_vref"]
    return "\n".join(lines + ["echo psrr_done = 1", ".endc", ".end"]) + "\n"


def read(log: str) -> dict[str, float]:
    """The `psrr_* = number` lines of a run; fails on a name printed twice, a value that is not a finite number, or a
    run that did not reach its end."""
    out = trim.read_prints(log, PRINT_RE, PsrrError, repeat_same=False)
    if out.pop("psrr_done", None) != 1:
        raise PsrrError("the run did not reach its end (no psrr_done = 1)")
    return out


def samples(printed: dict[str, float], load: float, lvl: int) -> list[float]:
    try:
        return [printed[f"psrr_l{tag(load)}_v{lvl}_y{n}"] for n in range(trim.SAMPLES)]
    except KeyError as e:
        raise PsrrError(f"the run printed no {e.args[0]}") from None


@dataclass
class Load:
    gain: float
    plus: float  # dVOUT/dVDD for the + step, V/V
    minus: float
    offset_mv: float

    def psrr_db(self, slope: float, step_v: float) -> float:
        if abs(slope) * step_v < RESOLUTION_V:
            raise PsrrError(f"VOUT moved {abs(slope) * step_v:.3g} V with VDD, under the bench's resolution of "
                            f"{RESOLUTION_V:g} V: the PSRR is not resolved")
        return 20 * math.log10(self.gain / abs(slope))


def load_figures(printed: dict[str, float], load: float, step_v: float) -> Load:
    try:
        vin_level, a = level(samples(printed, load, VIN_LEVEL))
        off, _ = level(samples(printed, load, 0), a)
        up, _ = level(samples(printed, load, 1), a)
        down, _ = level(samples(printed, load, 2), a)
    except LfError as e:
        raise PsrrError(f"{load:g} pF: {e}") from None
    gain = (vin_level - off) / trim.STEP_V
    if not gain > 0:
        raise PsrrError(f"{load:g} pF: the VIN step read a gain of {gain:g}")
    try:
        vref = printed[f"psrr_l{tag(load)}_vref"]
    except KeyError as e:
        raise PsrrError(f"the run printed no {e.args[0]}") from None
    return Load(gain, (up - off) / step_v, (down - off) / -step_v, (off - vref) * 1e3)


def figures(printed: dict[str, float], code: int, step_v: float = STEP_V) -> list[str]:
    loads = {load: load_figures(printed, load, step_v) for load in LOADS_PF}
    values = {}
    for load, f in loads.items():
        for sign, slope in (("plus", f.plus), ("minus", f.minus)):
            values[f"psrr_{tag(load)}_{sign}_db"] = f.psrr_db(slope, step_v)
    lines = [f"psrr_db = {min(values.values()):.6g}", *(f"{k} = {v:.6g}" for k, v in values.items())]
    for load, f in loads.items():
        lines += [f"dvout_dvdd_{tag(load)}_plus = {f.plus:.6g}", f"dvout_dvdd_{tag(load)}_minus = {f.minus:.6g}"]
    lines += [f"gain_{tag(load)} = {f.gain:.6g}" for load, f in loads.items()]
    lines += [f"offset_{tag(load)}_mv = {f.offset_mv:.6g}" for load, f in loads.items()]
    return lines + [f"step_vdd_mv = {step_v * 1e3:g}", f"trim_code = {code}"]


def main() -> int:
    try:
        env = fingers.bench_env(trim.command_env())
        code = trim.corner_code(env.corner)
        log = trim.run(deck(env.header, env.netlist, code), env.run_dir, env.spiceinit, "psrr")
        lines = figures(read(log), code)
    except (trim.TrimError, PsrrError, fingers.FingerError) as e:
        print(f"psrr: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
