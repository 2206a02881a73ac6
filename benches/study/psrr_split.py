"""What sets the integrator's supply rejection: the psrr bench's deck with VDD moving in one group of the extracted
top's devices at a time, the others on a copy of VDD held at the corner's value (issue 22, item 3; architecture
section 5.8).

    python benches/study/psrr_split.py RUN --out DIR [--corners tt ...] [--only GROUP ...]
        [--sum-nmos F] [--sum-pmos F] [--resize NET:PHASE=F ...]

RUN is a `signoff sim ... psrr` run folder on the extracted top (spec/psrr/CORNER/ with header.spice and the merged
cells, cells_merged.spice). The groups, by the nets on each device's terminals:
    clock    the clock generator: every device whose drain or source is a phase or a clockgen-internal net (xclk_*);
    opamp    every device with a terminal on an op-amp-internal net (xop_*), the nulling resistor's gate among them;
    switches every MOS switch whose gate is a phase or a TRIM bit: VDD reaches them only through their PMOS bodies;
    rest     every other element on VDD (the extraction's capacitances to VDD, the dummies).
`all` moves every group, as the bench does; `clock:PHASE` (phi, phip, phibar, phibarp) moves only the clock
devices that drive that phase or its complement, so that phase's swing alone follows VDD. Each group's run takes the
bench's own deck, settings and code (orctile.measure.psrr) with VDD's net renamed to vdd_held in the other groups'
elements and a source inside the cell holding vdd_held at {vdd}; the figures are the bench's own.

Netlist experiments for the mend (the run's cells edited, not the layout): --sum-nmos and --sum-pmos scale the width
(and the junction areas and perimeters) of the summing-side switches' NMOS or PMOS devices (a terminal on sum, the
gate on phibarp or phibarpb) by F, F = 0 leaving the device out; --resize NET:PHASE=F scales one switch's two devices
(a drain or source on NET, the gate on PHASE or its complement). Writes DIR/split.csv (corner, group, the
experiment, each figure) and prints it. Exits 1 on a run that fails or prints garbled figures.
"""
from __future__ import annotations

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from orctile.design import trim
from orctile.measure import psrr

PHASES = {"phi", "phib", "phip", "phipb", "phibar", "phibarb", "phibarp", "phibarpb"}
GROUPS = ("clock", "opamp", "switches", "rest")
MOS = re.compile(r"^sg13_(hv|lv)_[np]mos$")


def group_of(tokens: list[str]) -> str:
    """The group of one element line's tokens (name, nets..., model, parameters)."""
    nets = [t for t in tokens[1:] if "=" not in t]
    model = next((t for t in nets if MOS.match(t)), None)
    if model is not None:
        d, g, s, _ = (n.lower() for n in nets[:4])
        if any(n.startswith("xop_") for n in (d, g, s)):
            return "opamp"
        if d in PHASES or s in PHASES or d.startswith("xclk_") or s.startswith("xclk_"):
            return "clock"
        if g in PHASES or g.startswith("trim"):
            return "switches"
    elif any(n.lower().startswith("xop_") for n in nets):
        return "opamp"
    return "rest"


def moves(tokens: list[str], moving: str) -> bool:
    """Whether an element's VDD moves: `all`, its group, or for `clock:PHASE` a clock device that drives PHASE or its
    complement (the phase's swing alone)."""
    if moving == "all":
        return True
    if moving.startswith("clock:"):
        phase = moving.split(":", 1)[1]
        nets = {t.lower() for t in tokens[1:5]}
        return group_of(tokens) == "clock" and bool(nets & {phase, phase + "b"})
    return group_of(tokens) == moving


def split(cells: str, moving: str) -> str:
    """The cells with VDD held in every group but `moving` (`all` holds none)."""
    out, inside, held = [], False, 0
    for line in cells.splitlines():
        low = line.lower()
        if low.startswith(".subckt sc_integrator"):
            inside = True
        elif inside and low.startswith(".ends"):
            out.append("Vhold vdd_held 0 {vdd}")
            inside = False
        elif inside and line[:1] in "XxCcRr" and re.search(r"\bVDD\b", line):
            tokens = line.split()
            if not moves(tokens, moving):
                line = re.sub(r"\bVDD\b", "vdd_held", line)
                held += 1
        out.append(line)
    if moving != "all" and not held:
        raise RuntimeError(f"no element was held for group {moving}")
    return "\n".join(out) + "\n"


def scale_sum_switches(cells: str, nmos: float, pmos: float) -> str:
    """The cells with the summing-side switches' devices scaled in width by nmos or pmos (0 leaves them out)."""
    out, found = [], {"nmos": 0, "pmos": 0}
    for line in cells.splitlines():
        tokens = line.split()
        if line[:1] in "Xx" and len(tokens) > 5 and MOS.match(tokens[5]) and "sum" in (tokens[1], tokens[3]) \
                and tokens[2] in ("phibarp", "phibarpb"):
            kind = tokens[5][-4:]
            f = nmos if kind == "nmos" else pmos
            found[kind] += 1
            if f == 0:
                continue
            def sc(m: re.Match) -> str:
                k, v = m.group(1), float(m.group(2))
                return f"{k}={v * (f if k in ('w', 'ad', 'as', 'pd', 'ps') else 1):.6g}"
            line = re.sub(r"\b(w|ad|as|pd|ps)=([0-9.eE+-]+)", sc, line)
        out.append(line)
    if found != {"nmos": 2, "pmos": 2}:
        raise RuntimeError(f"expected two summing-side NMOS and two PMOS, found {found}")
    return "\n".join(out) + "\n"


def resize(cells: str, spec: str) -> str:
    """The cells with one switch's devices scaled in width: spec NET:PHASE=F takes the MOS devices with a drain or
    source on NET and the gate on PHASE or its complement (two devices, a tgate's NMOS and PMOS)."""
    m = re.fullmatch(r"(\w+):(\w+)=([0-9.]+)", spec)
    if not m:
        raise RuntimeError(f"resize {spec!r} is not NET:PHASE=F")
    net, phase, f = m.group(1).lower(), m.group(2).lower(), float(m.group(3))
    out, found = [], 0
    for line in cells.splitlines():
        tokens = line.split()
        if line[:1] in "Xx" and len(tokens) > 5 and MOS.match(tokens[5]) and net in (tokens[1].lower(),
                                                                                   tokens[3].lower()) \
                and tokens[2].lower() in (phase, phase + "b"):
            found += 1
            line = re.sub(r"\b(w|ad|as|pd|ps)=([0-9.eE+-]+)",
                          lambda mm: f"{mm.group(1)}={float(mm.group(2)) * f:.6g}", line)
        out.append(line)
    if found != 2:
        raise RuntimeError(f"resize {spec}: found {found} devices, not a tgate's two")
    return "\n".join(out) + "\n"


def run_one(src: Path, work: Path, corner: str, moving: str, nmos: float = 1.0, pmos: float = 1.0,
            resizes: tuple[str, ...] = ()) -> dict[str, str]:
    cells = (src / "cells_merged.spice").read_text()
    if (nmos, pmos) != (1.0, 1.0):
        cells = scale_sum_switches(cells, nmos, pmos)
    for spec in resizes:
        cells = resize(cells, spec)
    cells = split(cells, moving)
    work.mkdir(parents=True, exist_ok=True)
    code = trim.corner_code(corner)
    text = psrr.deck(src / "header.spice", None, code, [cells])
    spiceinit = src / ".spiceinit"
    log = trim.run(text, work, spiceinit if spiceinit.is_file() else None, "psrr")
    figures = dict(ln.split(" = ") for ln in psrr.figures(psrr.read(log), code))
    return {"corner": corner, "group": moving, "sum_nmos": f"{nmos:g}", "sum_pmos": f"{pmos:g}",
            "resize": " ".join(resizes), **figures}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="benches/study/psrr_split.py")
    ap.add_argument("run", type=Path)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--corners", nargs="+", default=["tt"])
    ap.add_argument("--only", nargs="+", default=["all", *GROUPS])
    ap.add_argument("--jobs", type=int, default=5)
    ap.add_argument("--sum-nmos", type=float, default=1.0)
    ap.add_argument("--sum-pmos", type=float, default=1.0)
    ap.add_argument("--resize", nargs="*", default=[], help="NET:PHASE=F, a switch's width scaled by F")
    args = ap.parse_args(argv)
    args.run, args.out = args.run.resolve(), args.out.resolve()  # ngspice runs in each run's own folder
    jobs = [(c, g) for c in args.corners for g in args.only]
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            rows = list(pool.map(lambda cg: run_one(args.run / "spec" / "psrr" / cg[0], args.out / cg[0] / cg[1],
                                                     *cg, args.sum_nmos, args.sum_pmos,
                                                     tuple(args.resize)), jobs))
    except (trim.TrimError, psrr.PsrrError, RuntimeError, OSError) as e:
        print(f"psrr_split: {e}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    with open(args.out / "split.csv", "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    for r in rows:
        print(", ".join(f"{k}={v}" for k, v in r.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
