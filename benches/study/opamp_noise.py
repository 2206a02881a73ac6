"""The op-amp's input-referred noise for the noise bench's source (issue 23, item 1; architecture section 6): .noise of
the extracted op-amp in a noiseless copy of the phi-bar network, fitted as white plus 1/f.

    python benches/study/opamp_noise.py RUN --out DIR [--corners tt slow_hot fast_cold] [--nt 10n]

RUN is a `signoff sim signoff/integrator.toml loop --samples 0` run folder (spec/loop/CORNER/ with run.sp, whose lines
before `.include cells.spice` are the corner's header, and the extracted cells). Each corner's deck holds the
extracted op-amp with capacitors for the phi-bar network (C_F + C_I = 1.5 pF from the output to SUM, C_S + C_P =
1.4 pF from SUM to VREF, 5 pF of load) and the loop bench's DC path from the output to SUM marked noisy=0 (design
review m1), so every noise .noise reports is the op-amp's; an AC source of 0 V in series with INP is the input that
inoise_spectrum refers to. orctile.measure.noise.fit_white_flicker fits S = w + k/f from 10 Hz to 1 MHz. Prints, per
corner: the white density, the 1/f coefficient and corner, and trnoise's NA (at --nt) and NAMP; writes DIR/opamp.csv.
Exits 1 on a failed run or a table or fit that can't be read.
"""
from __future__ import annotations

import argparse
import csv
import math
import sys
from pathlib import Path

from orctile.design import trim
from orctile.measure import noise
from orctile.tech import kit_root

NETWORK = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ibias vdd ibias 10u", "Vref vref 0 {vdd/2}",
           "Xop inp sum y vdd vss ibias opamp_miller",
           "* the input that inoise refers to, in series with INP", "Vn inp vref dc 0 ac 1",
           "* the phi-bar network's capacitors, noiseless, and the loop bench's DC path without its noise",
           "Cf y sum 1.5p", "Cs sum vref 1.4p", "Cl y 0 5p", "Rdc y sum 100meg noisy=0"]
BAND = (10.0, 1e6)


def deck(src: Path) -> str:
    lines = (src / "run.sp").read_text().splitlines()
    try:
        cut = lines.index(".include cells.spice")
    except ValueError:
        raise RuntimeError(f"{src}/run.sp has no line '.include cells.spice'") from None
    return "\n".join(["opamp noise: the extracted op-amp in a noiseless phi-bar network (benches/study/opamp_noise.py)",
                      *lines[1:cut], f'.include "{src / "cells.spice"}"', *NETWORK, ".control", "set num_threads=1",
                      "noise v(y) Vn dec 20 1 100meg", "setplot noise1", "print inoise_spectrum", ".endc",
                      ".end"]) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="benches/study/opamp_noise.py")
    ap.add_argument("run", type=Path)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--corners", nargs="+", default=["tt", "slow_hot", "fast_cold"])
    ap.add_argument("--nt", type=float, default=10e-9, help="trnoise's NT for NA, in s")
    args = ap.parse_args(argv)
    args.run, args.out = args.run.resolve(), args.out.resolve()
    rows = []
    try:
        for c in args.corners:
            log = trim.run(deck(args.run / "spec" / "loop" / c), args.out / c,
                           kit_root() / "libs.tech/ngspice/.spiceinit", "opamp_noise")
            f, dens = noise.read_noise_table(log)
            w, k = noise.fit_white_flicker(f, dens, *BAND)
            rows.append({"corner": c, "white_nv_rthz": f"{math.sqrt(w) * 1e9:.4g}", "k_v2": f"{k:.4g}",
                         "corner_khz": f"{k / w / 1e3:.4g}", "nt_ns": f"{args.nt * 1e9:g}",
                         "na_uv": f"{noise.white_na(w, args.nt) * 1e6:.4g}",
                         "namp_uv": f"{noise.flicker_namp(k) * 1e6:.4g}",
                         "in_10_10k_uvrms": f"{math.sqrt(noise.integrate(f, dens, 10, 1e4)) * 1e6:.4g}"})
    except (trim.TrimError, noise.NoiseError, RuntimeError, OSError) as e:
        print(f"opamp_noise: {e}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    with open(args.out / "opamp.csv", "w", newline="") as fh:
        wr = csv.DictWriter(fh, fieldnames=list(rows[0]))
        wr.writeheader()
        wr.writerows(rows)
    for r in rows:
        print(", ".join(f"{k}={v}" for k, v in r.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
