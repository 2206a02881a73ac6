"""The simulator-settings study of the integrator's switched benches (issue 21; architecture section 10).

Takes the decks of one `signoff sim` run on the extracted top (its folder holds spec/BENCH/CORNER/), runs each
bench's deck at the tight reference setting and at each candidate, one ngspice process a run with one thread, and
writes one CSV row a run: bench, corner, setting, the CPU seconds of the ngspice process (user + sys, from wait4) and
each figure the bench prints, read by the bench's own reader. orctile.views.simulator judges the CSV against the
reference, figure by figure, and writes docs/simulator.md.

The lf, sine, fit, psrr and supply decks are written by the benches' own deck functions on the run's header and its
cells with parallel fingers merged as the benches merge them (orctile.measure.fingers); the lf, sine, fit and psrr
decks take the candidate's settings as an argument, and the sine, fit and psrr benches the trim table's code for the
corner (CODED). The supply deck (benches/supply.sp) and the clock deck (signoff's run.sp of the run) have their
`.option` line and their tran's largest step put to the candidate's; each must hold orctile.design.simulator's line
for its bench, or the study stops.

    python benches/study/settings.py RUN --out DIR [--benches lf sine ...] [--corners tt ...]
        [--candidates NAME ...] [--reference] [-j N]

A setting's NAME is SOLVER-METHOD-RELTOL-TMAXn (orctile.design.simulator.Settings.name), e.g. klu-gear-2e-04-50n.
Results are appended to DIR/results.csv, a row a run; a failed run writes its error in the row and no figure.
"""
from __future__ import annotations

import argparse
import csv
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from orctile.design import simulator, trim
from orctile.measure import clock, fingers, fit, lf, psrr, sine, supply
from orctile.tech import KIT, kit_root

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ("lf", "sine", "fit", "supply", "clock", "psrr")
CORNERS = ("tt", "slow_hot", "fast_cold")
CODED = ("sine", "fit", "psrr")  # the benches that apply the trim table's code for their corner
TIMEOUT_S = 3 * 3600  # a guard against a hung run
TRAN_RE = re.compile(r"^(\.?tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(.*)$", re.I)
FIGURE_RE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def corner_folder(run: Path, bench: str, corner: str) -> Path:
    base = run / "spec" / bench
    found = sorted(p for p in base.glob(f"{corner}*") if p.name == corner or p.name.startswith(corner + "_vdd"))
    found = [p for p in found if p.name == corner] or found
    if len(found) != 1:
        raise SystemExit(f"{base}: no single folder for corner {corner} ({[p.name for p in found]})")
    return found[0]


def deck_bench_text(text: str, bench: str, s: simulator.Settings) -> str:
    """A deck of benches/ (as signoff or the bench wrote it) with its option line and its tran's largest step put to
    `s`."""
    own = simulator.of(bench)
    lines = text.splitlines()
    if own.option_line() not in lines:
        raise SystemExit(f"{bench}: no line {own.option_line()!r}")
    out, trans = [], 0
    for line in lines:
        if line == own.option_line():
            line = s.option_line()
        m = TRAN_RE.match(line.strip())
        if m:
            trans += 1
            line = f"{m.group(1)}{s.tmax_ns:g}n{m.group(3)}"
        out.append(line)
    if trans != 1:
        raise SystemExit(f"{bench}: {trans} tran lines, not one")
    return "\n".join(out) + "\n"


def run_ngspice(work: Path, name: str, text: str) -> tuple[str, float, int]:
    """(log, CPU seconds of ngspice, exit code)."""
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.sp").write_text(text)
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    # stdout and stderr apart, then joined as orctile.design.trim.run joins them: a note on stderr written into one
    # file with stdout can land in the middle of a printed figure's line
    with open(work / f"{name}.out", "w") as out, open(work / f"{name}.err", "w") as err:
        p = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=out, stderr=err,
                             env=dict(os.environ, PDK=KIT))
        start = time.monotonic()
        while True:
            pid, status, usage = os.wait4(p.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - start > TIMEOUT_S:
                p.kill()
            time.sleep(0.5)
    p.returncode = os.waitstatus_to_exitcode(status)
    log = (work / f"{name}.out").read_text() + (work / f"{name}.err").read_text()
    (work / f"{name}.log").write_text(log)
    return log, usage.ru_utime + usage.ru_stime, p.returncode


def figures(bench: str, log: str, work: Path, code: int) -> dict[str, float]:
    """The bench's figures by its own readers."""
    if bench == "lf":
        f = lf.figures(trim.read(log), lf.window_centre("gain_lf"), lf.window_centre("pole_3db"))
        lines = f.lines()
    elif bench == "sine":
        lines = sine.figures(sine.read_samples(log), code)
    elif bench == "fit":
        h, delay = fit.read_run(log, work)
        lines = fit.figures(h, code, delay)
    elif bench == "clock":
        return clock.measure(clock.read_wrdata(work / clock.FILE))
    elif bench == "psrr":
        lines = psrr.figures(psrr.read(log), code)
    else:
        return supply.read(log)
    out = {}
    for ln in lines:
        m = FIGURE_RE.match(ln.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def one(run: Path, out: Path, bench: str, corner: str, s: simulator.Settings, tag: str) -> dict:
    src = corner_folder(run, bench, corner).resolve()
    work = (out / bench / corner / tag).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    code = trim.corner_code(corner) if bench in CODED else 0
    if bench == "clock":
        shutil.copy(src / "cells.spice", work / "cells.spice")
        text = deck_bench_text((src / "run.sp").read_text(), bench, s)
    else:
        header, cells = src / "header.spice", work / fingers.MERGED_NAME
        cells.write_text(fingers.merge((src / "cells.spice").read_text())[0])
        if bench == "supply":
            text = deck_bench_text(supply.deck(header, cells), bench, s)
        elif bench == "lf":
            text = trim.deck(header, cells, settings=s)
        elif bench == "psrr":
            text = psrr.deck(header, cells, code, settings=s)
        else:
            text = (sine if bench == "sine" else fit).deck(header, cells, code, settings=s)
    log, cpu, rc = run_ngspice(work, bench, text)
    (work / "run.json").write_text(json.dumps({"cpu_s": cpu, "rc": rc}))
    row = row_of(work, bench, corner, tag, cpu, rc, log)
    print(f"{bench} {corner} {tag}: {cpu:.1f} s {row['error']}", flush=True)
    return row


def row_of(work: Path, bench: str, corner: str, tag: str, cpu: float, rc: int, log: str) -> dict:
    code = trim.corner_code(corner) if bench in CODED else 0
    row = {"bench": bench, "corner": corner, "setting": tag, "cpu_s": f"{cpu:.1f}", "error": ""}
    try:
        if rc != 0:
            raise RuntimeError(f"ngspice exited {rc}")
        row.update({k: f"{v:.8g}" for k, v in figures(bench, log, work, code).items()})
    except Exception as e:  # a failed run is a row with its error, never a figure
        row["error"] = f"{type(e).__name__}: {e}".replace("\n", " ")[:200]
    return row


def collect(out: Path, printed: Path | None) -> list[dict]:
    """Rows of the runs under `out` again from their folders: CPU time and exit code from each run's run.json, or,
    for a run made before run.json was written, from the runner's printed line (BENCH CORNER TAG: CPU s ERROR), an
    empty error there standing for exit code 0. A run folder with neither is left out, and said so."""
    said = {}
    if printed:
        for line in printed.read_text().splitlines():
            m = re.match(r"^(\w+) (\w+) (\S+): ([0-9.]+) s ?(.*)$", line)
            if m:
                said[m.group(1, 2, 3)] = (float(m.group(4)), 0 if not m.group(5) else None)
    rows = []
    for work in sorted(p for p in out.glob("*/*/*") if p.is_dir()):
        bench, corner, tag = work.parts[-3:]
        log_path = work / f"{bench}.log"
        if (work / "run.json").is_file():
            got = json.loads((work / "run.json").read_text())
            cpu, rc = got["cpu_s"], got["rc"]
        elif (bench, corner, tag) in said and said[(bench, corner, tag)][1] == 0:
            cpu, rc = said[(bench, corner, tag)][0], 0
        else:
            print(f"left out: {work} (no run.json and no clean printed line)", file=sys.stderr)
            continue
        log = log_path.read_text() if log_path.is_file() else ""
        rows.append(row_of(work, bench, corner, tag, cpu, rc, log))
    return rows


def write_results(out: Path, rows: list[dict]) -> Path:
    path = out / "results.csv"
    old = list(csv.DictReader(path.open())) if path.exists() else []
    keys = {(r["bench"], r["corner"], r["setting"]) for r in rows}
    rows = [r for r in old if (r["bench"], r["corner"], r["setting"]) not in keys] + rows
    names = ["bench", "corner", "setting", "cpu_s", "error"]
    names += sorted({k for r in rows for k in r} - set(names))
    with path.open("w", newline="") as f:
        w = csv.DictWriter(f, names)
        w.writeheader()
        w.writerows(rows)
    return path


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python benches/study/settings.py")
    ap.add_argument("run", type=Path, help="a signoff sim run folder on the extracted top")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--benches", nargs="+", default=list(BENCHES), choices=BENCHES)
    ap.add_argument("--corners", nargs="+", default=list(CORNERS),
                    help="corners, or run folders of mismatch samples of the lf bench (tt_sample_1 ...)")
    ap.add_argument("--candidates", nargs="*", default=[])
    ap.add_argument("--reference", action="store_true", help="also run the reference setting")
    ap.add_argument("--bench-setting", action="store_true", help="also run each bench's own setting")
    ap.add_argument("-j", type=int, default=os.cpu_count())
    ap.add_argument("--collect", action="store_true", help="only gather the rows of the runs under --out again")
    ap.add_argument("--printed", type=Path, help="with --collect: the runner's printed lines, for runs without run.json")
    args = ap.parse_args(argv)
    if args.collect:
        print(write_results(args.out, collect(args.out, args.printed)))
        return 0
    jobs = []
    for bench in args.benches:
        todo = [(simulator.reference(bench), "reference")] if args.reference else []
        if args.bench_setting:
            todo.append((simulator.of(bench), simulator.of(bench).name))
        todo += [(simulator.Settings.parse(n), n) for n in args.candidates]
        jobs += [(bench, c, s, tag) for s, tag in todo for c in args.corners]
    # the longest first, so that the pool ends together
    cost = {"fit": 5, "sine": 4, "supply": 2, "lf": 2, "clock": 1, "psrr": 2}
    jobs.sort(key=lambda j: (-cost[j[0]], -(j[3] == "reference")))
    args.out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(args.j) as pool:
        rows = list(pool.map(lambda j: one(args.run, args.out, *j), jobs))
    write_results(args.out, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
