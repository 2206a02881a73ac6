"""How long an lf level must be: the lf routine's transient 1 with levels of LONG_PERIODS clock periods at the tight
reference setting, and its gains and poles read from four samples at periods k..k+3 after each step, k = 1 to 10
(issue 21, item 3; architecture section 6, design review IR3).

    python benches/study/levels.py RUN --out DIR [--corners tt ...]

RUN is a `signoff sim` run folder on the extracted top that holds spec/lf/CORNER/ (its header and cells; the cells'
parallel fingers are merged as the bench merges them). Each corner is one ngspice run (VIN at VREF, VREF + 0.25 V at
code 4, VREF - 0.25 V at code 0, VOUT load 5 pF, as the bench's transient 1); VOUT is written out and sampled 20 ns
before each CLK rise, as the bench samples. Each window's level is the bench's geometric extrapolation
(orctile.measure.lf.level), the offset level with the + level's ratio. Writes DIR/levels.csv: corner, first, g4, g0,
f3db_khz (the + level's pole) and f3db_minus_khz (the - level's).
"""
from __future__ import annotations

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orctile.design import simulator, trim
from orctile.measure import fingers, lf
from orctile.tech import kit_root

LONG_PERIODS = 14
FIRSTS = range(1, 11)


def run(src: Path, work: Path) -> Path:
    trim.LEVEL_PERIODS = LONG_PERIODS  # the schedule of transient 1, stretched; this process writes no bench deck
    s = simulator.reference("lf")
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text(fingers.merge((src / "cells.spice").read_text())[0])
    load, _ = trim.TRANSIENTS[1]
    lines = ["levels: transient 1 of the lf routine with long levels (written by benches/study/levels.py)",
             f'.include "{src / "header.spice"}"', f'.include "{work / "cells.spice"}"', *trim.bench_lines(s),
             ".control", "set num_threads=1", *trim._transient(1, None, s.tmax_ns),
             "set wr_singlescale", "wrdata vout.txt v(vout)", ".endc", ".end"]
    trim.run("\n".join(lines) + "\n", work, kit_root() / "libs.tech/ngspice/.spiceinit", "levels")
    return work / "vout.txt"


def windows(path: Path) -> list[dict]:
    d = np.loadtxt(path, skiprows=1)
    t, v = d[:, 0], d[:, 1]
    trim.LEVEL_PERIODS = LONG_PERIODS
    out = []
    for first in FIRSTS:
        def y(level: int) -> list[float]:
            ts = [trim.level_us(level) + trim.PERIOD_US * (first + n) + trim.PERIOD_US / 2
                  - trim.SAMPLE_BEFORE_RISE_NS * 1e-3 for n in range(trim.SAMPLES)]
            return list(np.interp(np.array(ts) * 1e-6, t, v))
        plus, a_plus = lf.level(y(1))
        offset, _ = lf.level(y(0), a_plus)
        minus, a_minus = lf.level(y(2))
        out.append({"first": first, "g4": (plus - offset) / trim.STEP_V, "g0": (offset - minus) / trim.STEP_V,
                    "f3db_khz": lf.f3db_khz(a_plus), "f3db_minus_khz": lf.f3db_khz(a_minus)})
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python benches/study/levels.py")
    ap.add_argument("run", type=Path)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--corners", nargs="+", default=["tt", "slow_hot", "fast_cold"])
    args = ap.parse_args(argv)
    out = args.out.resolve()
    with ThreadPoolExecutor(len(args.corners)) as pool:
        files = list(pool.map(lambda c: run((args.run / "spec" / "lf" / c).resolve(), out / c), args.corners))
    rows = [{"corner": c, **w} for c, f in zip(args.corners, files) for w in windows(f)]
    with (out / "levels.csv").open("w", newline="") as f:
        w = csv.DictWriter(f, ["corner", "first", "g4", "g0", "f3db_khz", "f3db_minus_khz"])
        w.writeheader()
        w.writerows({k: (f"{v:.6f}" if isinstance(v, float) else v) for k, v in r.items()} for r in rows)
    print(out / "levels.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
