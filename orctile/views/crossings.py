"""docs/crossings.md: the integrator's benches at the crossings of the specification's ranges beyond its three locked
corners (the crossings that the design review of the integrator drafts ran), each figure beside its bar with a pass or miss mark, from the runs of `make crossings`.

    python -m orctile.views.crossings RUN_DIR [RUN_DIR ...] [--config signoff/crossings.toml] [--out docs/crossings.md]

Each RUN_DIR is one crossing, named by its folder: one `signoff sim ... --samples 0 --out RUN_DIR` of the benches of
FIGURES, as the Makefile's crossings target leaves it:
- stamp.txt: the lines `command: ...`, `commit: ...` and `tree: clean` or `tree: uncommitted changes`;
- sim.txt: what signoff sim printed. Each bench's line `BENCH POINT: name=value, ...` must list numbers (signoff
  prints a failed run's fault there instead), and the closing line must say the netlists were extracted;
- spec/values.csv: signoff sim's rows (row, where, value, unit, netlist), each on the layout;
- spec/BENCH/POINT/: the one run of each bench; its `name = number` lines (run.log from the deck, post.log from its
  post script) give the figures at full precision, each equal to sim.txt's 5 digits; run.sp gives the conditions.
The bars are the binding [[spec]] rows of the configuration and the files that it includes, by figure (BENCH.NAME).
Exits 1 with a message, writing nothing, on a missing folder or file, a missing, doubled or non-finite figure, a
garbled line or file, a failed run, or runs that disagree.
"""
from __future__ import annotations

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

GENERATOR = "python -m orctile.views.crossings"
# the figures tabulated, by bench
FIGURES = {
    "opamp_ac": ("dc_gain_db", "gain_swing_db", "gbw_mhz", "idd_ua"),
    "loop": ("pm_deg", "pm_hold_deg", "pm_int_0p_deg", "pm_int_5p_deg", "pm_hold_0p_deg", "pm_hold_5p_deg", "ugf_mhz",
             "vout_op_dev_mv"),
    "clock": ("nonoverlap_ns", "early_ns", "early_bar_ns", "max_gap_ns"),
}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]  # signoff sim's spec/values.csv
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|nan|-?inf)\s*$", re.I)
SUMMARY = re.compile(r"^(\w+) (.+?): (.*)$")
SUMMARY_FIGURE = re.compile(rf"^(\w+)=({NUMBER}|none)$")
EXTRACTED = "Not a sign-off. Extracted netlists;"
PRINTED_DIGITS = 5  # signoff sim prints each figure to 5 significant digits


class CrossingError(RuntimeError):
    """A run folder, file, line or figure is missing or garbled; no table is written."""


@dataclass
class Bar:
    """The tightest bounds that the binding rows on one figure set, and the rows' names."""

    rows: tuple[str, ...]
    unit: str
    min: float | None = None
    max: float | None = None

    def holds(self, value: float) -> bool:
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)

    def __str__(self) -> str:
        words = [f"{word} {bound:g}" for word, bound in (("at least", self.min), ("at most", self.max)) if bound is not None]
        return f"{', '.join(words)} {self.unit}".strip() + f" ({', '.join(self.rows)})"


@dataclass
class Crossing:
    name: str
    command: str
    commit: str
    dirty: bool
    conditions: str
    figures: dict  # {(bench, figure): value}


def shown(path: Path) -> str:
    """A path as given, or relative to the working folder, so that no machine's own folder reaches a document."""
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def spec_rows(config: Path, seen: tuple[Path, ...] = ()) -> list[dict]:
    """The [[spec]] rows of a signoff configuration and of every file that it includes (paths from the project root)."""
    if config.resolve() in seen:
        raise CrossingError(f"{config} includes itself")
    try:
        table = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise CrossingError(f"configuration {config}: {err}") from None
    included = table.get("include", [])
    rows = []
    for other in [included] if isinstance(included, str) else included:
        rows += spec_rows(Path(other), (*seen, config.resolve()))
    return rows + table.get("spec", [])


def bars(rows: list[dict]) -> dict[str, Bar]:
    """{BENCH.NAME: Bar} of the binding rows (a stretch row gates nothing)."""
    found: dict[str, Bar] = {}
    for row in rows:
        if row.get("stretch") or not ("min" in row or "max" in row):
            continue
        bar = found.setdefault(row["figure"], Bar((), row.get("unit", "")))
        bar.rows += (row["name"],)
        if "min" in row:
            bar.min = row["min"] if bar.min is None else max(bar.min, row["min"])
        if "max" in row:
            bar.max = row["max"] if bar.max is None else min(bar.max, row["max"])
    return found


def log_figures(paths: list[Path]) -> dict[str, float]:
    """{name: value} of the `name = number` lines of these logs; a name printed twice with two values is an error."""
    found: dict[str, float] = {}
    for path in paths:
        for match in filter(None, map(LOG_FIGURE.match, path.read_text(errors="replace").splitlines())):
            name, value = match[1].lower(), float(match[2])
            if name in found and found[name] != value and not (math.isnan(value) and math.isnan(found[name])):
                raise CrossingError(f"{path}: {name} is printed twice, as {found[name]:g} and {value:g}")
            found[name] = value
    return found


def printed_summaries(sim_txt: Path) -> dict[str, dict[str, float | None]]:
    """{bench: {name: value or None}} from signoff sim's printed lines; a line that lists no figures is a failed run."""
    lines = sim_txt.read_text(errors="replace").splitlines()
    if not any(line.startswith(EXTRACTED) for line in lines):
        raise CrossingError(f"{sim_txt}: no closing line '{EXTRACTED} ...': the run did not finish, or was not on the layout")
    found = {}
    for match in filter(None, map(SUMMARY.match, lines)):
        if match[1] not in FIGURES:
            continue
        words = [SUMMARY_FIGURE.match(word) for word in match[3].split(", ")]
        if not all(words):
            raise CrossingError(f"{sim_txt}: bench {match[1]} at {match[2]} failed: {match[3]}")
        found[match[1]] = {word[1].lower(): None if word[2] == "none" else float(word[2]) for word in words}
    return found


def read_values_csv(path: Path) -> list[dict]:
    """signoff sim's spec/values.csv: its header, each row's number, and each row on the layout's extracted netlist."""
    try:
        with path.open(newline="") as stream:
            table = list(csv.reader(stream))
    except OSError as err:
        raise CrossingError(f"{path}: {err.strerror}") from None
    if not table or table[0] != VALUES_HEADER:
        raise CrossingError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    rows = []
    for number, line in enumerate(table[1:], 2):
        if len(line) != len(VALUES_HEADER) or not re.fullmatch(NUMBER, line[2]) or line[4] != "layout":
            raise CrossingError(f"{path}, line {number}: not a row of a number on the layout: {','.join(line)}")
        rows.append(dict(zip(VALUES_HEADER, line)) | {"value": float(line[2])})
    return rows


def conditions(run_sp: Path) -> str:
    """What a run simulated, from its deck: the kit's model sections, the temperature and the supply."""
    text = run_sp.read_text(errors="replace")
    parts = dict(re.findall(r"(?m)^\.lib \S+ (mos|res|cap)_(\w+)$", text))
    temp = re.search(rf"(?m)^\.temp ({NUMBER})$", text)
    vdd = re.search(rf"(?m)^\.param vdd=({NUMBER})$", text)
    if len(parts) != 3 or not temp or not vdd:
        raise CrossingError(f"{run_sp}: no model sections of mos, res and cap, .temp or .param vdd")
    return f"{parts['mos']} devices, res {parts['res']}, cap {parts['cap']}, {float(temp[1]):g} C, {float(vdd[1]):g} V"


def read_stamp(path: Path) -> tuple[str, str, bool]:
    try:
        stamp = dict(line.split(": ", 1) for line in path.read_text().splitlines() if ": " in line)
    except OSError as err:
        raise CrossingError(f"{path}: {err.strerror}") from None
    if not {"command", "commit", "tree"} <= stamp.keys() or stamp["tree"] not in ("clean", "uncommitted changes"):
        raise CrossingError(f"{path}: needs the lines 'command: ', 'commit: ' and 'tree: clean|uncommitted changes'")
    return stamp["command"], stamp["commit"], stamp["tree"] != "clean"


def read_crossing(folder: Path, row_figures: dict[str, str]) -> Crossing:
    """One crossing's figures from its run folder, each checked against what signoff sim printed and tabled;
    row_figures is {row name: BENCH.NAME} of the configuration's rows."""
    if not folder.is_dir():
        raise CrossingError(f"run folder {folder} is missing")
    command, commit, dirty = read_stamp(folder / "stamp.txt")
    summaries = printed_summaries(folder / "sim.txt")
    rows = read_values_csv(folder / "spec" / "values.csv")
    figures, seen = {}, set()
    for bench, names in FIGURES.items():
        points = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
        if len(points) != 1 or bench not in summaries:
            raise CrossingError(f"{folder}: bench {bench} needs one run folder and a line in sim.txt; found {len(points)}")
        seen.add(conditions(points[0] / "run.sp"))
        logs = log_figures([path for path in (points[0] / "run.log", points[0] / "post.log") if path.is_file()])
        for name in names:
            value, printed = logs.get(name), summaries[bench].get(name)
            if value is None or printed is None or not math.isfinite(value):
                raise CrossingError(f"{folder}: bench {bench} printed no number for {name}")
            if not math.isclose(value, printed, rel_tol=10 ** (1 - PRINTED_DIGITS)):
                raise CrossingError(f"{folder}: {bench}.{name} is {value:g} in its log but {printed:g} in sim.txt")
            figures[bench, name] = value
    for row in rows:  # signoff judged each row on the figure that its bench printed
        key = tuple(row_figures.get(row["row"], "").split(".", 1))
        if key not in figures or not math.isclose(figures[key], row["value"], rel_tol=1e-9):
            raise CrossingError(f"{folder}: values.csv row {row['row']} = {row['value']:g} is no figure of the runs")
    if len(seen) != 1:
        raise CrossingError(f"{folder}: the benches ran at different conditions: {'; '.join(sorted(seen))}")
    return Crossing(folder.name, command, commit, dirty, seen.pop(), figures)


def mark(value: float, bar: Bar | None) -> str:
    return "" if bar is None else " pass" if bar.holds(value) else " **miss**"


def run_note(crossing: Crossing) -> str:
    return f"`{crossing.command}` at commit {crossing.commit}" + " (the tree had uncommitted changes)" * crossing.dirty


def document(crossings: list[Crossing], found_bars: dict[str, Bar], command: str) -> str:
    names = [crossing.name for crossing in crossings]
    lines = [f"<!-- generated by `{command}`; do not edit -->", "# Integrator: benches at the crossings", "",
             "Each figure is one nominal run (no mismatch sample) of a bench on the extracted cells, by signoff sim, at "
             "a crossing of the specification's ranges beyond its three locked corners (as the design review of the "
             "integrator drafts ran them). The bars are the specification's binding rows on the figure, named in "
             "brackets; a figure with no row has none.",
             "", "| crossing | simulated | run |", "|---|---|---|"]
    lines += [f"| {crossing.name} | {crossing.conditions} | {run_note(crossing)} |" for crossing in crossings]
    misses = []
    for bench, figures in FIGURES.items():
        lines += ["", f"## {bench}", "", "| figure | bar | " + " | ".join(names) + " |", "|---" * (len(names) + 2) + "|"]
        for figure in figures:
            bar = found_bars.get(f"{bench}.{figure}")
            cells = []
            for crossing in crossings:
                value = crossing.figures[bench, figure]
                cells.append(f"{value:.5g}{mark(value, bar)}")
                if bar is not None and not bar.holds(value):
                    misses.append(f"- {bench}.{figure} = {value:.5g} at {crossing.name} ({bar}): {run_note(crossing)}")
            lines += [f"| {figure} | {bar or '-'} | " + " | ".join(cells) + " |"]
    lines += ["", "## Misses", ""] + (misses or ["None: every figure with a bar holds it at every crossing."])
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__.split("\n")[0])
    parser.add_argument("runs", nargs="+", type=Path, metavar="RUN_DIR")
    parser.add_argument("--config", type=Path, default=Path("signoff/crossings.toml"))
    parser.add_argument("--out", type=Path, default=Path("docs/crossings.md"))
    options = parser.parse_args(args)
    command = " ".join([GENERATOR, *(shown(run) for run in options.runs), "--config", shown(options.config),
                        "--out", shown(options.out)])
    try:
        rows = spec_rows(options.config)
        row_figures = {row.get("name", ""): row.get("figure", "") for row in rows}
        text = document([read_crossing(run, row_figures) for run in options.runs], bars(rows), command)
    except (CrossingError, OSError, UnicodeDecodeError) as err:  # a file that can't be read writes no table
        print(f"crossings: {err}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    print(f"wrote {shown(options.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
