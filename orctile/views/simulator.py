"""The settings study's judgement and report: each candidate simulator setting of a bench against the tight reference
run of the same deck, figure by figure, at every corner (issue 21; architecture section 10).

    python -m orctile.views.simulator STUDY.csv [...] --out docs/simulator.md --run TEXT

A study CSV (benches/study/settings.py) holds one row a run: bench, corner, setting, cpu_s, error and the figures
the bench printed. A figure of BOUNDS lies within its bound of the reference when |value - reference| is at most the
bound (absolute), or at most the bound times |reference| (relative); a figure of EQUAL must equal the reference's.
A candidate is sound for a bench when every bounded figure lies within its bound at every corner that the reference
ran; a run that failed, a corner not run, or a figure missing or not a number makes it unsound, never sound. The
report gives each bench's table (CPU seconds and each bounded figure's difference at each corner, the worst over the
corners) and the setting orctile.design.simulator holds for it.
"""
from __future__ import annotations

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from orctile.design import simulator, trim

REFERENCE = "reference"
# (figure, bound, relative) per bench: gain 0.05 %, f3db 0.1 %, SFDR 0.3 dB, supply current 0.1 %, clock gaps 0.1 ns
# (issue 21; architecture section 10); PSRR 0.5 dB near 49 dB (design review NR2, issue 22): the psrr bench's slopes
# dVOUT/dVDD, each within the absolute change that moves a 49 dB figure by 0.5 dB at the nominal gain of 2.5,
# 2.5 / 10^(49/20) x (10^(0.5/20) - 1) = 5.26e-4 V/V. A dB bound at every level would ask far more where the figure
# stands far above its bar (at 72 dB the whole move is 0.06 mV), and less below it.
GAIN, F3DB, SFDR, IDD, GAP = (0.05e-2, True), (0.1e-2, True), (0.3, False), (0.1e-2, True), (0.1, False)
PSRR_NEAR_DB, PSRR_BOUND_DB, NOMINAL_GAIN = 49.0, 0.5, 2.5
SLOPE = (NOMINAL_GAIN / 10 ** (PSRR_NEAR_DB / 20) * (10 ** (PSRR_BOUND_DB / 20) - 1), False)
BOUNDS: dict[str, dict[str, tuple[float, bool]]] = {
    "lf": {"gain": GAIN, "gain_5p": GAIN, "gain_0p": GAIN, "gain_untrimmed": GAIN, "gain_code0": GAIN,
           "f3db_khz": F3DB, "f3db_5p_khz": F3DB, "f3db_0p_khz": F3DB},
    "sine": {"sfdr_5k_db": SFDR, "sfdr_5p_db": SFDR, "sfdr_0p_db": SFDR},
    "fit": {"fit_f3db_khz": F3DB, "gain_z": GAIN},
    "supply": {"idd_ua": IDD},
    "clock": {"nonoverlap_ns": GAP, "nonoverlap_open_ns": GAP, "nonoverlap_close_ns": GAP, "early_ns": GAP,
              "early_bar_ns": GAP, "max_gap_ns": GAP},
    "psrr": {"dvout_dvdd_5p_plus": SLOPE, "dvout_dvdd_5p_minus": SLOPE, "dvout_dvdd_0p_plus": SLOPE,
             "dvout_dvdd_0p_minus": SLOPE},
}
EQUAL = {"lf": ("trim_code", "trim_at_end"), "fit": ("follows_s", "z_beats_s")}


class StudyError(ValueError):
    """A study file that can't be read, or a bench without a reference."""


@dataclass(frozen=True)
class Diff:
    figure: str
    corner: str
    value: float
    reference: float
    bound: float
    relative: bool

    @property
    def diff(self) -> float:
        """value - reference, in % of the reference for a relative bound."""
        d = self.value - self.reference
        return d / abs(self.reference) * 100 if self.relative else d

    @property
    def within(self) -> bool:
        limit = self.bound * 100 if self.relative else self.bound
        return abs(self.diff) <= limit * (1 + 1e-9)


@dataclass(frozen=True)
class Verdict:
    bench: str
    setting: str
    cpu_s: dict[str, float]
    diffs: list[Diff]
    faults: list[str]  # why it is unsound beyond a bound: a failed run, a corner missing, a figure missing or unequal

    @property
    def sound(self) -> bool:
        return not self.faults and all(d.within for d in self.diffs)

    def worst(self, figure: str) -> Diff | None:
        """The figure's difference farthest from the reference over the corners (a tie takes the first corner)."""
        mine = [d for d in self.diffs if d.figure == figure]
        return max(mine, key=lambda d: abs(d.diff)) if mine else None


def read(paths: list[Path]) -> list[dict[str, str]]:
    """Rows of the study CSVs; a missing file, a file without the columns, or a run listed twice fails."""
    rows, seen = [], set()
    for path in paths:
        try:
            lines = [ln for ln in path.read_text().splitlines() if not ln.startswith("#")]
        except OSError as e:
            raise StudyError(f"no study file {path}: {e.strerror}") from None
        reader = csv.DictReader(lines)
        if not reader.fieldnames or not {"bench", "corner", "setting", "cpu_s", "error"} <= set(reader.fieldnames):
            raise StudyError(f"{path}: not a study file (columns bench, corner, setting, cpu_s, error)")
        for r in reader:
            key = (r["bench"], r["corner"], r["setting"])
            if key in seen:
                raise StudyError(f"{path}: {'/'.join(key)} listed twice")
            seen.add(key)
            rows.append(r)
    return rows


def _number(row: dict[str, str], name: str) -> float:
    text = (row.get(name) or "").strip()
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{row['bench']}/{row['corner']}/{row['setting']}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{row['bench']}/{row['corner']}/{row['setting']}: {name} is not finite")
    return value


def judge(rows: list[dict[str, str]], bench: str, setting: str) -> Verdict:
    """A candidate's verdict against the reference of its bench; fails when the reference has no run that passed."""
    ref = {r["corner"]: r for r in rows if r["bench"] == bench and r["setting"] == REFERENCE}
    if not ref:
        raise StudyError(f"{bench}: no reference run")
    broken = [c for c, r in ref.items() if r["error"]]
    if broken:
        raise StudyError(f"{bench}: the reference run failed at {', '.join(broken)}")
    mine = {r["corner"]: r for r in rows if r["bench"] == bench and r["setting"] == setting}
    faults, diffs, cpu = [], [], {}
    for corner in sorted(ref):
        row = mine.get(corner)
        if row is None:
            faults.append(f"not run at {corner}")
            continue
        cpu[corner] = _number(row, "cpu_s")
        if row["error"]:
            faults.append(f"failed at {corner}: {row['error']}")
            continue
        for fig, (bound, rel) in BOUNDS[bench].items():
            if not (row.get(fig) or "").strip():
                faults.append(f"no {fig} at {corner}")
                continue
            diffs.append(Diff(fig, corner, _number(row, fig), _number(ref[corner], fig), bound, rel))
        for fig in EQUAL.get(bench, ()):
            if _number(row, fig) != _number(ref[corner], fig):
                faults.append(f"{fig} {row[fig]} against the reference's {ref[corner][fig]} at {corner}")
    return Verdict(bench, setting, cpu, diffs, faults)


def verdicts(rows: list[dict[str, str]], bench: str) -> list[Verdict]:
    """Every setting of a bench other than the reference, cheapest first (total CPU over its corners)."""
    settings = sorted({r["setting"] for r in rows if r["bench"] == bench} - {REFERENCE})
    out = [judge(rows, bench, s) for s in settings]
    return sorted(out, key=lambda v: (sum(v.cpu_s.values()), v.setting))


def cheapest_sound(rows: list[dict[str, str]], bench: str) -> Verdict | None:
    return next((v for v in verdicts(rows, bench) if v.sound), None)


def _fmt(d: Diff | None) -> str:
    if d is None:
        return "-"
    unit = " %" if d.relative else ""
    mark = "" if d.within else " (out)"
    value = f"{d.diff:+.2e}" if not d.relative and d.bound < 1e-2 else f"{d.diff:+.3f}"  # a slope's bound: 5e-4
    return f"{value}{unit} ({d.corner}){mark}"


def report(rows: list[dict[str, str]], run: str, benches: tuple[str, ...] = tuple(BOUNDS),
           runs: dict[str, str] | None = None) -> str:
    """The study's tables; `runs` names, for a bench whose rows came from a further study, that study's runs."""
    runs = runs or {}
    lines = [f"<!-- generated by `python -m orctile.views.simulator` from {run}; do not edit -->",
             "# Simulator settings of the switched benches", "",
             f"Study: {run}. Each setting is judged against the reference run of the same deck at each corner "
             "(orctile.views.simulator); a difference is the setting's figure less the reference's, in % of it for "
             "gain, f3db and supply current, in dB or ns for SFDR and clock gaps; each column gives the worst over "
             "the corners. Bounds: gain 0.05 %, f3db 0.1 %, SFDR 0.3 dB, supply current 0.1 %, clock gaps 0.1 ns, the "
             "psrr bench's slopes dVOUT/dVDD 5.26e-4 V/V (0.5 dB at 49 dB and a gain of 2.5); "
             "trim code, end flag and the fit's form flags equal. CPU is ngspice's user + sys time, one thread, "
             "summed over the corners; runs shared the machine, so CPU times compare only within a study run.", ""]
    for bench in benches:
        if not any(r["bench"] == bench for r in rows):
            continue
        ref = {r["corner"]: r for r in rows if r["bench"] == bench and r["setting"] == REFERENCE}
        held = simulator.of(bench).name
        figs = list(BOUNDS[bench])
        lines += [f"## {bench}", ""]
        if bench in runs:
            lines += [f"Study: {runs[bench]}.", ""]
        lines += [f"Reference: {simulator.reference(bench).name}, CPU "
                  + ", ".join(f"{c} {_number(r, 'cpu_s'):.0f} s" for c, r in sorted(ref.items()))
                  + "; figures " + "; ".join(f"{c}: " + ", ".join(f"{f} {r.get(f, '-')}" for f in figs[:3])
                                             for c, r in sorted(ref.items())) + ".", "",
                  "| setting | CPU s | sound | " + " | ".join(figs) + " | why not sound |",
                  "|" + "---|" * (len(figs) + 4)]
        for v in verdicts(rows, bench):
            out = [f"{f} out of its bound at {', '.join(dict.fromkeys(d.corner for d in v.diffs if d.figure == f and not d.within))}"
                   for f in figs if any(d.figure == f and not d.within for d in v.diffs)]
            tag = f"**{v.setting}** (held)" if v.setting == held else v.setting
            lines.append(f"| {tag} | {sum(v.cpu_s.values()):.0f} | {'yes' if v.sound else 'no'} | "
                         + " | ".join(_fmt(v.worst(f)) for f in figs) + " | " + "; ".join(v.faults + out) + " |")
        best = cheapest_sound(rows, bench)
        lines += ["", f"Held by orctile.design.simulator: {held}. Cheapest sound setting of the study: "
                  f"{best.setting if best else 'none'}.", ""]
    return "\n".join(lines) + "\n"


LEVEL_COLUMNS = ("corner", "first", "g4", "g0", "f3db_khz", "f3db_minus_khz")


def read_levels(path: Path) -> list[dict[str, float | str]]:
    """Rows of benches/study/levels.py's CSV; fails on a missing file, other columns or a value that is not a
    number."""
    try:
        lines = [ln for ln in path.read_text().splitlines() if not ln.startswith("#")]
    except OSError as e:
        raise StudyError(f"no levels file {path}: {e.strerror}") from None
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != LEVEL_COLUMNS:
        raise StudyError(f"{path}: not a levels file (columns {', '.join(LEVEL_COLUMNS)})")
    out = []
    for r in reader:
        try:
            out.append({"corner": r["corner"], **{k: float(r[k]) for k in LEVEL_COLUMNS[1:]}})
        except (TypeError, ValueError):
            raise StudyError(f"{path}: garbled row {r}") from None
    if not out:
        raise StudyError(f"{path}: no rows")
    return out


def levels_spread(rows: list[dict], corner: str, first: int) -> dict[str, float]:
    """The largest difference, in %, of each figure over every window of a corner from the window at `first`."""
    mine = [r for r in rows if r["corner"] == corner]
    base = next((r for r in mine if r["first"] == first), None)
    if base is None:
        raise StudyError(f"levels: no window from period {first} at {corner}")
    return {k: max(abs(r[k] / base[k] - 1) * 100 for r in mine) for k in ("g4", "g0", "f3db_khz", "f3db_minus_khz")}


def levels_section(rows: list[dict], run: str, first: int) -> str:
    lines = ["## Length of an lf level", "",
             f"Study: {run}. The lf routine's transient 1 with levels of 14 clock periods at the reference setting, "
             "each level read from four samples at periods k to k + 3 after its step (benches/study/levels.py). The "
             f"columns give the window from period {first} (the bench's) and the largest difference of any window "
             "k = 1 to 10 from it.", "",
             "| corner | g4 | g0 | f3db, + step, kHz | f3db, - step, kHz | largest difference of g4, g0, f3db +, f3db - |",
             "|---|---|---|---|---|---|"]
    for corner in dict.fromkeys(r["corner"] for r in rows):
        base = next((r for r in rows if r["corner"] == corner and r["first"] == first), None)
        if base is None:
            raise StudyError(f"levels: no window from period {first} at {corner}")
        spread = levels_spread(rows, corner, first)
        lines.append(f"| {corner} | {base['g4']:.5f} | {base['g0']:.5f} | {base['f3db_khz']:.4f} | "
                     f"{base['f3db_minus_khz']:.4f} | " + ", ".join(f"{v:.3f} %" for v in spread.values()) + " |")
    return "\n".join(lines) + "\n"


def fixture_source(path: Path) -> str:
    """The runs that a fixture's first line names (after "from "); fails on a file without that line."""
    try:
        first = path.read_text().splitlines()[0]
    except (OSError, IndexError):
        raise StudyError(f"{path}: no first line") from None
    m = re.match(r"^# generated by `[^`]*` from (.+)$", first)
    if not m:
        raise StudyError(f"{path}: its first line does not name its runs")
    return m.group(1)


def write_fixture(rows: list[dict[str, str]], path: Path, source: str) -> None:
    """The study's rows in one CSV, its first line naming the generator and the runs."""
    names = ["bench", "corner", "setting", "cpu_s", "error"]
    names += sorted({k for r in rows for k in r} - set(names))
    with path.open("w", newline="") as f:
        f.write(f"# generated by `python -m orctile.views.simulator` from {source}\n")
        w = csv.DictWriter(f, names)
        w.writeheader()
        w.writerows(rows)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m orctile.views.simulator")
    ap.add_argument("study", nargs="+", type=Path)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--run", required=True, help="the command and commit of the study's runs")
    ap.add_argument("--levels", type=Path, help="benches/study/levels.py's CSV")
    ap.add_argument("--levels-run", default="", help="the command and commit of the levels study")
    ap.add_argument("--fixture", type=Path, help="also write the study's rows into one CSV")
    ap.add_argument("--extra", type=Path, nargs="*", default=[],
                    help="further study fixtures, each of its own runs, which its first line names")
    args = ap.parse_args(argv)
    try:
        rows = read(args.study)
        runs = {}
        for path in args.extra:
            more = read([path])
            source = fixture_source(path)
            for bench in {r["bench"] for r in more}:
                if any(r["bench"] == bench for r in rows):
                    raise StudyError(f"{path}: bench {bench} is in the main study too")
                runs[bench] = source
            rows += more
        text = report(rows, args.run, runs=runs)
        if args.levels:
            text += "\n" + levels_section(read_levels(args.levels), args.levels_run, trim.FIRST_SAMPLE)
        args.out.write_text(text)
        if args.fixture:
            write_fixture(rows, args.fixture, args.run)
    except (StudyError, simulator.SettingsError) as e:
        print(f"simulator: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
