"""The top's wiring on the op-amp's nets, for the loop bench (architecture section 6, loop bench; design review DR3).

    python -m orctile.measure.wiring DIR --source TEXT [--out benches/wiring.spice]   (make wiring)

DIR holds a named `signoff extract` run (signoff extract signoff/integrator.toml sc_integrator opamp_miller cap_array
tgate tgate_sum): the extracted top and the extracted cells that the loop bench is built from. The loop bench
(benches/loop.sp) carries the cells' own wiring already; what the top adds is the capacitance on its nets less what
the bench's cells hold on the ports it joins to them:

- SUM: the op-amp's INN, cap_array's CI_TOP and the two tgate_sum's B (XS2, XS7);
- INP: the op-amp's INP and cap_array's CC_TOP;
- VOUT (the bench's y): the op-amp's OUT, cap_array's CI_BOT and one tgate's B (XS5).

Each net's total (every extracted capacitor on it) and each pair's coupling (SUM-VOUT, INP-SUM, INP-VOUT) are taken
on the top and on those cell ports; the pairs' differences go between the two nets, the rest of each net's difference
to ground. The include written holds `.param cw_*` in fF for benches/loop.sp, its first line naming this generator
and the run. Also prints the coupling from SUM and from INP to each clock net on the top, fF. Fails (exit 1, nothing
written) on a missing file, a subcircuit or net that is not there, a capacitor line it can't read, or a difference
under -1 fF (the bench would hold more than the top).
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

GENERATOR = "python -m orctile.measure.wiring"
CLOCKS = ("phi", "phib", "phip", "phipb", "phibar", "phibarb", "phibarp", "phibarpb")
# the loop bench's cells on each of the top's nets: (cell, port, how many)
BENCH_PORTS = {
    "sum": (("opamp_miller", "INN", 1), ("cap_array", "CI_TOP", 1), ("tgate_sum", "B", 2)),
    "inp": (("opamp_miller", "INP", 1), ("cap_array", "CC_TOP", 1)),
    "vout": (("opamp_miller", "OUT", 1), ("cap_array", "CI_BOT", 1), ("tgate", "B", 1)),
}
PAIRS = (("sum", "vout"), ("inp", "sum"), ("inp", "vout"))
TOLERANCE_FF = 1.0  # a difference under -1 fF fails; between -1 fF and 0 it is taken as 0
CAP_LINE = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class WiringError(RuntimeError):
    """A file, subcircuit, net or line that the tool cannot use; nothing is written."""


def _farad(text: str) -> float:
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnu]?)[fF]?$", text)
    if not m:
        raise WiringError(f"{text} is not a capacitance")
    return float(m.group(1)) * (SCALE[m.group(2).lower()] if m.group(2) else 1.0)


def caps(text: str, cell: str) -> dict[frozenset, float]:
    """Coupling in fF between each pair of nets (lower case) of the subcircuit `cell`: every C line summed."""
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if re.match(rf"^\.subckt\s+{cell}(\s|$)", line, re.I)), None)
    if start is None:
        raise WiringError(f"no subcircuit {cell}")
    out: dict[frozenset, float] = {}
    for line in lines[start + 1:]:
        if re.match(r"^\.ends", line, re.I):
            return out
        if not line[:1] in "Cc":
            continue
        m = CAP_LINE.match(line.strip())
        if not m:
            raise WiringError(f"{cell}: cannot read {line.strip()!r}")
        a, b = m.group(2).lower(), m.group(3).lower()
        key = frozenset((a, b))
        out[key] = out.get(key, 0.0) + _farad(m.group(4)) * 1e15
    raise WiringError(f"the subcircuit {cell} has no .ends")


def total(c: dict[frozenset, float], net: str) -> float:
    return sum(v for k, v in c.items() if net in k and len(k) == 2)


def pair(c: dict[frozenset, float], a: str, b: str) -> float:
    return c.get(frozenset((a, b)), 0.0)


def nets(c: dict[frozenset, float]) -> set[str]:
    return {n for k in c for n in k}


def compute(top: dict, cells: dict[str, dict]) -> dict[str, float]:
    """The include's parameters (fF): cw_<net>_gnd for each net and cw_<a>_<b> for each pair; and the clock
    couplings, clk_<net>_<clock>."""
    present = nets(top)
    for net in BENCH_PORTS:
        if net not in present:
            raise WiringError(f"the top has no net {net}")
    for name, items in BENCH_PORTS.items():
        for cell, port, _ in items:
            if cell not in cells:
                raise WiringError(f"no extracted {cell}")
            if port.lower() not in nets(cells[cell]):
                raise WiringError(f"{cell} has no capacitance on {port}")

    def port_of(net: str, cell: str) -> str | None:
        return next((p.lower() for c, p, _ in BENCH_PORTS[net] if c == cell), None)

    out: dict[str, float] = {}
    excess = {}
    for net, items in BENCH_PORTS.items():
        bench = sum(n * total(cells[c], p.lower()) for c, p, n in items)
        excess[net] = total(top, net) - bench
    for a, b in PAIRS:
        bench = 0.0
        for cell in {c for c, _, _ in BENCH_PORTS[a]} & {c for c, _, _ in BENCH_PORTS[b]}:
            pa, pb = port_of(a, cell), port_of(b, cell)
            bench += pair(cells[cell], pa, pb)
        out[f"cw_{a}_{b}"] = pair(top, a, b) - bench
    for net in BENCH_PORTS:
        out[f"cw_{net}_gnd"] = excess[net] - sum(v for k, v in out.items() if k.startswith("cw_") and
                                                 net in k[3:].split("_") and not k.endswith("_gnd"))
    for k, v in list(out.items()):
        if v < -TOLERANCE_FF:
            raise WiringError(f"{k} = {v:.2f} fF: the bench's cells hold more than the top")
        out[k] = max(v, 0.0)
    for net in ("sum", "inp"):
        for clk in CLOCKS:
            out[f"clk_{net}_{clk}"] = pair(top, net, clk)
    return out


def include(values: dict[str, float], source: str) -> str:
    lines = [f"* generated by {GENERATOR} from {source}; do not edit",
             "* the top's wiring on SUM, INP and VOUT beyond the loop bench's cells, fF (benches/loop.sp)"]
    lines += [f".param {k}={v:.4g}f" for k, v in values.items() if k.startswith("cw_")]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog=GENERATOR)
    p.add_argument("dir", type=Path)
    p.add_argument("--source", required=True)
    p.add_argument("--out", type=Path, default=Path("benches/wiring.spice"))
    args = p.parse_args(argv)
    try:
        def read(cell: str) -> dict:
            path = args.dir / f"{cell}.spice"
            try:
                return caps(path.read_text(), cell)
            except OSError as e:
                raise WiringError(f"{path}: {e.strerror}") from None

        top = read("sc_integrator")
        cells = {c: read(c) for c in ("opamp_miller", "cap_array", "tgate", "tgate_sum")}
        values = compute(top, cells)
    except WiringError as e:
        print(f"wiring: {e}", file=sys.stderr)
        return 1
    args.out.write_text(include(values, args.source))
    for k, v in values.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
