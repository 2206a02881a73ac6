"""The integrator's calibration routine: the trim code from two measured gains, in one ngspice `.control` block
(architecture sections 5.3 and 6; design review DR12, IR3).

The gain is affine in the code (each step adds C_u/8 to C_S, 1.25 % of the nominal gain; docs/sizing.md), so the
search needs no loop: the gains at the nominal code 4 and at code 0 give the step's weight, the code is
round(4 + (2.5 - g4) / step), clamped to 0..7, and one more run at that code confirms it. A code that needed
clamping is an end code: the routine says so (at_end = 1) and still reads the gain there (DR12).

The deck (`deck`) holds the integrator, its sources and the VOUT load, and three transients, each from .ic at VREF
(IR3). A transient is a row of levels of LEVEL_PERIODS clock periods; in level i, VIN steps to VREF + its offset at
the start of phi-bar (0.2 us after CLK falls) and the trim code changes 1.2 us later, inside phi, while C_S's top
plate and the trim plates are all at VREF (phi-prime), so no charge is thrown onto the summing node:
    1. VOUT load 5 pF, code 4: VIN at VREF (the offset level), VREF + 0.25 V; then code 0 at VREF - 0.25 V;
    2. VOUT load 5 pF, the picked code: VREF + 0.25 V (the confirmation);
    3. VOUT load 0 pF, the picked code: VIN at VREF (this load's offset level), VREF - 0.25 V.
Each gain is a step level against its load's offset level, divided by 0.25 V. The code is picked once, at 5 pF (the
slower settling), and read at both loads with it (architecture section 6). VOUT is sampled 20 ns before each CLK
rise (the end of phi-bar), at instants from the bench's own CLK source. A level's value is the geometric
extrapolation of its samples at periods FIRST_SAMPLE.. after the step's first transfer (y0..y3, d1 = y1 - y0,
d3 = y3 - y2, a = sqrt(d3 / d1), level = y3 + d3 a / (1 - a)), exact for a first-order response; an offset level,
whose own decay may be too small to read, takes the ratio of the next level of its transient.

The control block prints, as `name = number` lines: every sample (lf_t{T}_l{L}_y{N}), transient 1's levels and
ratios, the gains g4 and g0, the step's weight lf_step, the unrounded code lf_code_exact, lf_code, lf_at_end and
lf_vref. orctile.measure.lf reads them (`read`), recomputes the levels and the code from the samples and fails where
the two disagree.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from orctile.design import simulator, sizing
from orctile.tech import KIT

STEP_V = 0.25  # input steps VREF +-0.25 V (architecture section 6, lf bench)
PERIOD_US = 2.0  # 500 kHz clock
# Periods a level (design review IR3): on the extracted top at the reference setting, four samples at periods k to k + 3
# read the same gains within 0.01 % and poles within 0.07 % for every k from 1 to 10 at each corner
# (benches/study/levels.py, docs/simulator.md), so a level is four periods and its samples the first four transfers
LEVEL_PERIODS = 4
FIRST_SAMPLE = 1  # the level's samples are the ends of phi-bar of periods 1 to 4 after the step's first transfer
SAMPLES = 4
SAMPLE_BEFORE_RISE_NS = 20.0  # the sampling instant: this long before the CLK edge that ends phi-bar
VIN_AFTER_FALL_US = 0.2  # VIN changes inside phi-bar, while its switch is open
CODE_AFTER_FALL_US = 1.2  # the code changes inside phi (CLK high from 1 us after its fall)
NOMINAL_CODE = sizing.TRIM_NOMINAL
SECOND_CODE = 0  # the step's weight from code 4 to code 0: four steps apart
CODES = sizing.TRIM_CODES
TARGET_GAIN = sizing.LF_GAIN
# (VOUT load in pF, levels as (code, VIN - VREF)); "code" is the picked code. Each load has an offset level (VIN at
# VREF) against which its gains are read: the offset depends on the load (at tt 36 mV at 5 pF, 69 mV at 0 pF) and not
# on the code (with VIN at VREF the trim plates carry no charge, and the static trim switches throw none).
TRANSIENTS = {1: (5.0, ((NOMINAL_CODE, 0.0), (NOMINAL_CODE, STEP_V), (SECOND_CODE, -STEP_V))),
              2: (5.0, (("code", STEP_V),)),
              3: (0.0, (("code", 0.0), ("code", -STEP_V)))}
MAX_LEVELS = max(len(levels) for _, levels in TRANSIENTS.values())
NGSPICE_TIMEOUT_S = 1800  # a guard against a hung run, signoff's own 30 min; the budgets are counted in docs/budget.md

PRINT_RE = re.compile(r"^(lf_\w+) = (\S+)\s*$")


class TrimError(RuntimeError):
    """The routine's deck failed, or what it printed is missing, garbled or out of its range."""


def level_us(level: int) -> float:
    """Start of a level: a CLK fall (phi-bar's start), counted from the transient's start."""
    return level * LEVEL_PERIODS * PERIOD_US


def sample_times_us(level: int, sample_after_fall_ns: float | None = None) -> list[float]:
    """The instants of a level's four samples: the ends of phi-bar of periods FIRST_SAMPLE to FIRST_SAMPLE + 3 after
    the step's first transfer. CLK falls at 0, 2, 4 ... us and rises 1 us later; `sample_after_fall_ns` moves the instant (default:
    20 ns before the rise)."""
    after = PERIOD_US / 2 * 1e3 - SAMPLE_BEFORE_RISE_NS if sample_after_fall_ns is None else sample_after_fall_ns
    # VIN steps in the phi-bar of period 0 of the level, is sampled in its phi and reaches VOUT in period 1's phi-bar
    return [level_us(level) + PERIOD_US * (FIRST_SAMPLE + n) + after * 1e-3 for n in range(SAMPLES)]


def tstop_us(levels: int) -> float:
    """Past the last sample of the last level."""
    return level_us(levels - 1) + PERIOD_US * (LEVEL_PERIODS + 0.5)


def _pwl(points: list[tuple[float, str]]) -> str:
    return "PWL(" + " ".join(f"{t:.4g}u {{{v}}}" for t, v in points) + ")"


def _steps(first: str, names: list[str], after_us: float) -> str:
    """A PWL source that holds `first` from 0 and takes names[i] over 10 ns from after_us past the start of level i."""
    points = [(0.0, first)]
    for i in range(1, len(names)):
        t = level_us(i) + after_us
        points += [(t, names[i - 1]), (t + 0.01, names[i])]
    return _pwl(points)


def dut_lines(settings: simulator.Settings, vdd_wave: str = "{vdd}") -> list[str]:
    """The integrator, its supplies, bias, reference, CLK and VOUT load (parameter cl_pf), its start (.nodeset, .ic at
    VREF) and the bench's simulator settings; VIN and TRIM2..0 are the caller's (nets vin, trim2, trim1, trim0).
    VDD is the corner's `vdd` unless `vdd_wave` gives its source's value (the psrr bench's steps); VREF, CLK's levels
    and the bias current stay at the corner's values either way."""
    return [
        f"Vdd vdd 0 {vdd_wave}",
        "Vss vss 0 0",
        "* the bias current into the block (architecture section 5), from its own source",
        "Ibias vdd ibias 10u",
        "Vref vref 0 {vdd/2}",
        f"* CLK: low (phi-bar) from 0, rises at 1 us, falls at 2 us; the sampling instants are taken from it",
        f"Vclk clk 0 PULSE(0 {{vdd}} {PERIOD_US / 2:g}u 2n 2n {PERIOD_US / 2 * 1e3 - 2:g}n {PERIOD_US:g}u)",
        "Xdut vdd vss vref ibias clk vin vout trim2 trim1 trim0 sc_integrator",
        "Cload vout 0 {cl_pf*1p}",
        "* the state CLK = 0 (phi-bar on) as the start of the cross-coupled NORs' operating point, as the clock bench",
        ".nodeset v(xdut.phi)=0 v(xdut.phib)={vdd} v(xdut.phip)=0 v(xdut.phipb)={vdd} v(xdut.phibar)={vdd} "
        "v(xdut.phibarb)=0 v(xdut.phibarp)={vdd} v(xdut.phibarpb)=0",
        "* transients start with the integrator's plates and inputs at VREF (design review IR3)",
        ".ic v(vout)={vdd/2} v(xdut.sum)={vdd/2} v(xdut.inp)={vdd/2}",
        "* the bench's simulator settings (orctile.design.simulator; docs/simulator.md)",
        settings.option_line(),
    ]


def code_bits(code: int) -> tuple[int, int, int]:
    """(TRIM2, TRIM1, TRIM0) of a code."""
    if code not in CODES:
        raise TrimError(f"code {code} is outside {min(CODES)}..{max(CODES)}")
    return (code >> 2) & 1, (code >> 1) & 1, code & 1


def bench_lines(settings: simulator.Settings) -> list[str]:
    """The routine's bench: dut_lines with parameters v0..v3 (VIN's offset from VREF in each level), c0..c3 (the
    code in each level) and cl_pf (VOUT load)."""
    n = MAX_LEVELS
    params = " ".join([f"v{i}=0" for i in range(n)] + [f"c{i}={NOMINAL_CODE}" for i in range(n)] + ["cl_pf=5"])
    vin = _steps("vdd/2+v0", [f"vdd/2+v{i}" for i in range(n)], VIN_AFTER_FALL_US)
    bits = []
    for b in (2, 1, 0):
        # bit b of code c: floor(c / 2^b) - 2 floor(c / 2^(b+1)), driven to VDD or 0
        expr = [f"vdd*(floor(c{i}/{2**b})-2*floor(c{i}/{2**(b + 1)}))" for i in range(n)]
        bits.append(f"Vtrim{b} trim{b} 0 " + _steps(expr[0], expr, CODE_AFTER_FALL_US))
    return [f".param {params}", f"Vin vin 0 {vin}", *bits, *dut_lines(settings)]


def _level_block(t: int, level: int, sample_after_fall_ns: float | None) -> list[str]:
    lines = [f"* transient {t}, level {level}: four samples", "let y = vector(4)"]
    for n, ts in enumerate(sample_times_us(level, sample_after_fall_ns)):
        lines += [f"meas tran s{n} find v(vout) at={ts:.6g}u", f"let y[{n}] = s{n}",
                  f"let lf_t{t}_l{level}_y{n} = s{n}", f"print lf_t{t}_l{level}_y{n}"]
    return lines


def _extrapolate(name: str, a_from: str | None = None) -> list[str]:
    """Control lines: the level `name` from the samples in y, with its own ratio or with the vector a_from."""
    lines = ["let d1 = y[1] - y[0]", "let d3 = y[3] - y[2]"]
    if a_from is None:
        lines += [f"let {name}_r = d3 / d1", f"print {name}_r",
                  "* a first-order decay has 0 < d3/d1 < 1; outside it the level is the last sample",
                  f"let {name}_a = 0", f"if {name}_r > 0", f"  if {name}_r < 1", f"    let {name}_a = sqrt({name}_r)",
                  "  end", "end"]
    else:
        lines.append(f"let {name}_a = {a_from}")
    return lines + [f"let {name} = y[3] + d3 * {name}_a / (1 - {name}_a)", f"print {name}"]


def _transient(t: int, sample_after_fall_ns: float | None, tmax_ns: float) -> list[str]:
    load, levels = TRANSIENTS[t]
    lines = [f"* transient {t}: VOUT load {load:g} pF, {len(levels)} level(s)", f"alterparam cl_pf = {load:g}"]
    for i in range(MAX_LEVELS):
        code, v = levels[min(i, len(levels) - 1)]
        lines.append(f"alterparam c{i} = $lf_code_var" if code == "code" else f"alterparam c{i} = {code}")
        lines.append(f"alterparam v{i} = {v:g}")
    return lines + ["reset", f"tran 2n {tstop_us(len(levels)):g}u 0 {tmax_ns:g}n"]


def control_lines(settings: simulator.Settings, sample_after_fall_ns: float | None = None) -> list[str]:
    """The routine: transient 1, the code, transients 2 and 3 (the arithmetic in the control language)."""
    s, tmax = sample_after_fall_ns, settings.tmax_ns
    t1 = [*_transient(1, s, tmax),
          # the + level first: its ratio extrapolates the offset level, whose own decay may be too small to read
          *_level_block(1, 1, s), *_extrapolate("lf_t1_lev1"),
          *_level_block(1, 0, s), *_extrapolate("lf_t1_lev0", "lf_t1_lev1_a"),
          *_level_block(1, 2, s), *_extrapolate("lf_t1_lev2"),
          f"let lf_g4 = (lf_t1_lev1 - lf_t1_lev0) / {STEP_V:g}",
          f"let lf_g0 = (lf_t1_lev0 - lf_t1_lev2) / {STEP_V:g}",
          f"let lf_step = (lf_g4 - lf_g0) / {NOMINAL_CODE - SECOND_CODE}",
          f"let lf_code_exact = {NOMINAL_CODE}",
          "if lf_step > 0", f"  let lf_code_exact = {NOMINAL_CODE} + ({TARGET_GAIN:g} - lf_g4) / lf_step", "end",
          "let lf_code = floor(lf_code_exact + 0.5)",
          "let lf_at_end = 0",
          f"if lf_code < {min(CODES)}", f"  let lf_code = {min(CODES)}", "  let lf_at_end = 1", "end",
          f"if lf_code > {max(CODES)}", f"  let lf_code = {max(CODES)}", "  let lf_at_end = 1", "end",
          "print lf_g4 lf_g0 lf_step lf_code_exact lf_code lf_at_end",
          "let lf_vref = v(vref)[0]", "print lf_vref",
          "* a variable, not a vector: vectors stay with transient 1's plot",
          'set lf_code_var = "$&lf_code"']
    t2 = [*_transient(2, s, tmax), *_level_block(2, 0, s)]
    t3 = [*_transient(3, s, tmax), *_level_block(3, 0, s), *_level_block(3, 1, s)]
    return [".control", "set num_threads=1", "set numdgt=10", *t1, *t2, *t3, "echo lf_done = 1", ".endc"]


def deck(header: Path, netlist: Path, sample_after_fall_ns: float | None = None,
         cell_lines: list[str] | None = None, settings: simulator.Settings | None = None) -> str:
    """The routine's deck with signoff's header and cells (or `cell_lines` in their place, for the tests), at the lf
    bench's simulator settings unless `settings` are given (the settings study)."""
    cells = cell_lines if cell_lines is not None else [f'.include "{netlist}"']
    settings = settings or simulator.of("lf")
    return "\n".join(["lf: the integrator's gain, pole and trim code (written by orctile.design.trim)",
                      f'.include "{header}"' if header else "", *cells, *bench_lines(settings),
                      *control_lines(settings, sample_after_fall_ns), ".end"]) + "\n"


def run(text: str, work: Path, spiceinit: Path | None = None, name: str = "lf") -> str:
    """Run a deck with ngspice -b in `work`; returns its output. Fails on a crash, an error line or a time-out."""
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.sp").write_text(text)
    if spiceinit is not None:
        shutil.copy(spiceinit, work / ".spiceinit")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT_S, env=dict(os.environ, PDK=KIT))
    except FileNotFoundError as e:
        raise TrimError("ngspice is not on PATH") from e
    except subprocess.TimeoutExpired as e:
        raise TrimError(f"ngspice ran past {NGSPICE_TIMEOUT_S} s") from e
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise TrimError(f"ngspice exited {done.returncode}; see {name}.log")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.I) and "no error" not in line.lower():
            raise TrimError(f"ngspice printed an error: {line.strip()}")
    return log


@dataclass(frozen=True)
class Command:
    """What signoff gives a command bench (signoff's help, section spec: commands) and the kit's .spiceinit."""

    run_dir: Path
    corner: str
    header: Path
    netlist: Path
    spiceinit: Path


def command_env() -> Command:
    """The command bench's run folder, corner, header and cells from signoff's environment, and the kit's .spiceinit
    under PDK_ROOT; fails on a variable that is not set or a .spiceinit that is missing."""
    try:
        env = os.environ
        spiceinit = Path(env.get("PDK_ROOT", "/nonexistent")) / KIT / "libs.tech/ngspice/.spiceinit"
        got = Command(Path(env["SIGNOFF_DIR"]), env["SIGNOFF_CORNER"], Path(env["SIGNOFF_HEADER"]),
                      Path(env["SIGNOFF_NETLIST"]), spiceinit)
    except KeyError as e:
        raise TrimError(f"{e.args[0]} is not set (run as a signoff command bench)") from None
    if not spiceinit.is_file():
        raise TrimError(f"the kit's .spiceinit is missing ({spiceinit})")
    return got


def corner_code(corner: str, path: Path | None = None, crossings: Path | None = None) -> int:
    """The committed table's code for a corner (IR7), or for a crossing's own corner (ss_bcs, ff_wcs) the crossings'
    table's (make crossings-lf: the code the routine picked there); fails on a corner that has no row in either."""
    codes = read_table(path or TABLE)
    if corner in codes:
        return codes[corner]
    crossings = crossings or CROSSINGS_TABLE
    if corner in CROSSING_CORNERS and crossings.is_file():
        return read_table(crossings, CROSSING_CORNERS)[corner]
    raise TrimError(f"the trim table has no row for corner {corner}")


def read_prints(log: str, pattern: re.Pattern, error: type[Exception] = TrimError,
                repeat_same: bool = True) -> dict[str, float]:
    """The `name = number` lines of a run whose name `pattern` (group 1 the name, group 2 the value) takes; fails with
    `error` on a value that is not a finite number, or a name printed twice (with different values where
    `repeat_same`, at all otherwise)."""
    out: dict[str, float] = {}
    for line in log.splitlines():
        m = pattern.match(line.strip())
        if not m:
            continue
        name, text = m.groups()
        try:
            value = float(text)
        except ValueError:
            raise error(f"{name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise error(f"{name} = {text} is not finite")
        if name in out and (out[name] != value or not repeat_same):
            raise error(f"{name} printed twice" + (" with different values" if repeat_same else ""))
        out[name] = value
    return out


def read(log: str) -> dict[str, float]:
    """The `lf_* = number` lines of a run; fails on a name printed twice with different values, a value that is not
    a finite number, or a run that did not reach its end (no lf_done)."""
    out = read_prints(log, PRINT_RE)
    if out.get("lf_done") != 1:
        raise TrimError("the routine did not reach its end (no lf_done = 1)")
    return out


@dataclass(frozen=True)
class Choice:
    """The routine's decision from the two gains at the pick load."""

    code: int
    code_exact: float
    step: float
    at_end: bool


def choose(g_nominal: float, g_second: float) -> Choice:
    """The same arithmetic as the control block, for the tests and for the reader's check."""
    step = (g_nominal - g_second) / (NOMINAL_CODE - SECOND_CODE)
    if not step > 0:
        raise TrimError(f"gain does not rise with the code (step {step:.5g}): code {NOMINAL_CODE} reads "
                        f"{g_nominal:.5g}, code {SECOND_CODE} {g_second:.5g}")
    exact = NOMINAL_CODE + (TARGET_GAIN - g_nominal) / step
    code = math.floor(exact + 0.5)
    clamped = min(max(code, min(CODES)), max(CODES))
    return Choice(clamped, exact, step, clamped != code)


# ---- the committed table of codes (architecture section 6; design review IR7)
# `make trim` runs the lf bench at each corner and writes TABLE from the runs; the sine and fit benches apply its
# code for their corner; after signoff, CI compares it with the codes that signoff's own lf runs picked.

TABLE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "trim_codes.csv"
TABLE_COLUMNS = ("corner", "code", "at_end", "gain_before", "gain_after_5p", "gain_after_0p", "f3db_5p_khz",
                 "f3db_0p_khz")
CORNERS = ("tt", "slow_hot", "fast_cold")  # the integrator's corners (the specification's)
# the crossings' own corners (signoff/crossings.toml; the other two crossings are slow_hot and fast_cold at another
# temperature and supply, and take those corners' codes): their codes, from make crossings-lf's lf runs, in a table
# of their own, which only benches run at a crossing read
CROSSINGS_TABLE = TABLE.with_name("trim_codes_crossings.csv")
CROSSING_CORNERS = ("ss_bcs", "ff_wcs")
RUN_FIGURES = {"code": "trim_code", "at_end": "trim_at_end", "gain_before": "gain_untrimmed",
               "gain_after_5p": "gain_5p", "gain_after_0p": "gain_0p", "f3db_5p_khz": "f3db_5p_khz",
               "f3db_0p_khz": "f3db_0p_khz"}
FIGURE_RE = re.compile(r"^(\w+) = (\S+)\s*$")


def run_figures(folder: Path) -> dict[str, float]:
    """The figures that the lf bench printed in one signoff run folder (its command.log)."""
    try:
        text = (folder / "command.log").read_text()
    except OSError as e:
        raise TrimError(f"no lf run in {folder}: {e}") from None
    out = {}
    for line in text.splitlines():
        m = FIGURE_RE.match(line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise TrimError(f"{folder}: {line.strip()} is not a number") from None
    missing = [f for f in RUN_FIGURES.values() if f not in out]
    if missing:
        raise TrimError(f"{folder}: the lf run printed no {', '.join(missing)}")
    return out


def table_rows(lf_runs: Path, corners: tuple[str, ...] = CORNERS, nested: bool = False) -> list[dict]:
    """One row per corner from signoff's lf runs (SPEC/lf/CORNER folders), or with `nested` from the crossings' run
    folders (FOLDER/CORNER/spec/lf/CORNER, as make crossings-lf leaves them)."""
    rows = []
    for corner in corners:
        f = run_figures(lf_runs / corner / "spec" / "lf" / corner if nested else lf_runs / corner)
        rows.append({"corner": corner, **{k: f[v] for k, v in RUN_FIGURES.items()}})
    return rows


def write_table(lf_runs: Path, run: str, out: Path = TABLE, crossings: bool = False) -> Path:
    make = "make crossings-lf" if crossings else "make trim"
    lines = [f"# generated by `python -m orctile.design.trim table` ({make}) from {run}; do not edit",
             ",".join(TABLE_COLUMNS)]
    rows = table_rows(lf_runs, CROSSING_CORNERS, nested=True) if crossings else table_rows(lf_runs)
    for r in rows:
        lines.append(f"{r['corner']},{int(r['code'])},{int(r['at_end'])},{r['gain_before']:.5f},"
                     f"{r['gain_after_5p']:.5f},{r['gain_after_0p']:.5f},{r['f3db_5p_khz']:.4f},{r['f3db_0p_khz']:.4f}")
    out.write_text("\n".join(lines) + "\n")
    return out


def read_table(path: Path = TABLE, corners: tuple[str, ...] = CORNERS) -> dict[str, int]:
    """Corner -> code of the committed table; fails on a missing file, a missing generator line, column or corner,
    or a code outside 0..7."""
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise TrimError(f"no trim table: {e}") from None
    if len(lines) < 2 or not lines[0].startswith("# generated by") or lines[1] != ",".join(TABLE_COLUMNS):
        raise TrimError(f"{path.name}: not a trim table (generator line and columns {','.join(TABLE_COLUMNS)})")
    codes = {}
    for line in lines[2:]:
        cells = line.split(",")
        try:
            corner, code = cells[0], int(cells[1])
        except (IndexError, ValueError):
            raise TrimError(f"{path.name}: garbled row {line!r}") from None
        if len(cells) != len(TABLE_COLUMNS) or code not in CODES:
            raise TrimError(f"{path.name}: garbled row {line!r}")
        codes[corner] = code
    missing = [c for c in corners if c not in codes]
    if missing:
        raise TrimError(f"{path.name}: no row for {', '.join(missing)}")
    return codes


def check_table(lf_runs: Path, path: Path = TABLE) -> list[str]:
    """Differences between the committed table and the codes of signoff's lf runs at each corner (IR7)."""
    table = read_table(path)
    return [f"{r['corner']}: the table has code {table[r['corner']]}, the lf run picked {int(r['code'])}"
            for r in table_rows(lf_runs) if int(r["code"]) != table[r["corner"]]]


def main(argv: list[str] | None = None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m orctile.design.trim")
    sub = ap.add_subparsers(dest="what", required=True)
    t = sub.add_parser("table", help="write the committed table from lf runs")
    t.add_argument("runs", type=Path, help="folder of the lf runs, one per corner (signoff's SPEC/lf)")
    t.add_argument("--run", required=True, help="the command and commit that made the runs")
    t.add_argument("--out", type=Path)
    t.add_argument("--crossings", action="store_true",
                   help="RUNS holds make crossings-lf's folders: write the crossings' table of ss_bcs and ff_wcs")
    c = sub.add_parser("check", help="compare the committed table with lf runs")
    c.add_argument("runs", type=Path)
    c.add_argument("--table", type=Path, default=TABLE)
    args = ap.parse_args(argv)
    try:
        if args.what == "table":
            out = args.out or (CROSSINGS_TABLE if args.crossings else TABLE)
            print(write_table(args.runs, args.run, out, args.crossings))
            return 0
        diffs = check_table(args.runs, args.table)
    except TrimError as e:
        print(f"trim: {e}")
        return 1
    for d in diffs:
        print(f"trim table differs: {d}")
    if not diffs:
        print(f"trim table matches the lf runs at {', '.join(CORNERS)}")
    return 1 if diffs else 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
