"""The psrr bench's slope by a second route (issue 22, item 6): the lf bench's output offset with VDD 50 mV above and
below its corner value, VREF and VIN's levels held at the corner's VDD/2 (not moved with VDD), CLK's levels and the
bias current held as the psrr bench holds them.

    python benches/study/psrr_offset.py RUN --out DIR [--corners tt slow_hot fast_cold]

RUN is a `signoff sim ... psrr` run folder on the extracted top (spec/psrr/CORNER/ with header.spice and the merged
cells, cells_merged.spice). Each corner is two runs of the lf bench's own deck (orctile.design.trim.deck, its own
settings) whose VDD source alone reads {vdd+0.05} or {vdd-0.05}; orctile.measure.lf reads offset_5p_mv and
offset_0p_mv. The slope of each load is (offset at +50 mV - offset at -50 mV) / 100 mV, which the psrr bench's
(dvout_dvdd_plus + dvout_dvdd_minus) / 2 of the same load must match within 10 %, read from the run's command.log.
Writes DIR/offset.csv (corner, load, both slopes, their ratio) and prints it; exits 1 on a failed run, a missing
figure, or a slope off by more than 10 %.
"""
from __future__ import annotations

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from orctile.design import trim
from orctile.measure import lf, psrr

STEP_V = psrr.STEP_V
TOLERANCE = 0.10
VDD_LINE = "Vdd vdd 0 {vdd}"


def deck(src: Path, sign: int) -> str:
    text = trim.deck(src / "header.spice", src / "cells_merged.spice")
    lines = text.splitlines()
    if lines.count(VDD_LINE) != 1:
        raise RuntimeError(f"the lf deck has no single line {VDD_LINE!r}")
    moved = f"Vdd vdd 0 {{vdd{'+' if sign > 0 else '-'}{STEP_V:g}}}"
    return "\n".join(moved if ln == VDD_LINE else ln for ln in lines) + "\n"


def offsets(src: Path, work: Path, sign: int) -> dict[float, float]:
    spiceinit = src / ".spiceinit"
    log = trim.run(deck(src, sign), work, spiceinit if spiceinit.is_file() else None)
    f = lf.figures(trim.read(log), lf.window_centre("gain_lf"), lf.window_centre("pole_3db"))
    return {5.0: f.offset_5p_mv * 1e-3, 0.0: f.offset_0p_mv * 1e-3}


def bench_slopes(src: Path) -> dict[float, float]:
    printed = {}
    for line in (src / "command.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("dvout_dvdd_"):
            printed[name] = float(value)
    try:
        return {load: (printed[f"dvout_dvdd_{psrr.tag(load)}_plus"] + printed[f"dvout_dvdd_{psrr.tag(load)}_minus"]) / 2
                for load in psrr.LOADS_PF}
    except KeyError as e:
        raise RuntimeError(f"{src}/command.log: no {e.args[0]}") from None


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="benches/study/psrr_offset.py")
    ap.add_argument("run", type=Path)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--corners", nargs="+", default=["tt", "slow_hot", "fast_cold"])
    args = ap.parse_args(argv)
    args.run, args.out = args.run.resolve(), args.out.resolve()  # ngspice runs in each run's own folder
    jobs = [(c, s) for c in args.corners for s in (1, -1)]
    try:
        with ThreadPoolExecutor(len(jobs)) as pool:
            got = dict(zip(jobs, pool.map(lambda cs: offsets(args.run / "spec" / "psrr" / cs[0],
                                                               args.out / cs[0] / ("plus" if cs[1] > 0 else "minus"),
                                                               cs[1]), jobs)))
        rows, bad = [], []
        for c in args.corners:
            bench = bench_slopes(args.run / "spec" / "psrr" / c)
            for load in psrr.LOADS_PF:
                slope = (got[(c, 1)][load] - got[(c, -1)][load]) / (2 * STEP_V)
                ratio = slope / bench[load]
                rows.append({"corner": c, "load_pf": f"{load:g}", "offset_slope": f"{slope:.6g}",
                             "bench_slope": f"{bench[load]:.6g}", "ratio": f"{ratio:.4f}"})
                if abs(ratio - 1) > TOLERANCE:
                    bad.append(f"{c} {load:g} pF: {ratio:.3f}")
    except (trim.TrimError, lf.LfError, RuntimeError, OSError, ValueError) as e:
        print(f"psrr_offset: {e}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    with open(args.out / "offset.csv", "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    for r in rows:
        print(", ".join(f"{k}={v}" for k, v in r.items()))
    if bad:
        print(f"psrr_offset: off by more than {TOLERANCE:.0%}: {'; '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
