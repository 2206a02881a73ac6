"""The summing node's capacitance on the drawn top: the cp bench's AC measurement on the extracted sc_integrator
(architecture section 5.1; design review IR8; issue of the integrator's layout, item 4).

    python -m orctile.measure.cp_top      (a signoff command bench, cell sc_integrator: signoff sim signoff/cp.toml)

The extracted top is flat, so C_S's, C_F's and C_I's far-plate currents can't be read apart as benches/cp.sp reads
them on the cells. The bench reads the total instead: a copy of $SIGNOFF_NETLIST with the inner nets SUM and INP
added to the subcircuit's ports (bench only; the block's own ports are unchanged), CLK held low so that the clock
generator holds phi-bar and phi-bar-prime on (the integrating network of benches/cp.sp), trim code 4, VIN at VREF, VOUT
held at VREF by a source (AC ground for C_F's and C_I's far plates, as in benches/cp.sp), INP's DC from a bench-only
100 MOhm to VREF, and SUM at VREF with a 1 V AC drive. C_P = total - (C_S + C_F + C_I) is then formed by
orctile.design.sizing from this total and the same corner's cs_ff, cf_ff and ci_ff of benches/cp.sp (the cap_array
cell is the same in both). Read at 1 MHz, as benches/cp.sp; prints top_total_ff, top_total_316k_ff,
top_total_10meg_ff and top_spread_pct. Exits 1, printing no figure, when the netlist has no SUM or INP, the run fails
or a figure is missing.
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

from orctile.design import trim

PORTS_ADDED = ("SUM", "INP")
FIGURE_RE = re.compile(r"^(top_\w+) = (\S+)\s*$")
FIGURES = ("top_total_ff", "top_total_316k_ff", "top_total_10meg_ff", "top_spread_pct")


class CpTopError(RuntimeError):
    """A netlist, run or output that the bench cannot use."""


def with_ports(netlist: str, cell: str = "sc_integrator", added: tuple[str, ...] = PORTS_ADDED) -> str:
    """The netlist with `added` appended to the ports of `cell`'s subcircuit; fails when the subcircuit is missing
    or an added net does not occur in it (its net names are the schematic's, as signoff writes them)."""
    lines = netlist.splitlines()
    head = [k for k, line in enumerate(lines) if re.match(rf"^\.subckt\s+{cell}(\s|$)", line, re.I)]
    if len(head) != 1:
        raise CpTopError(f"the netlist holds {len(head)} subcircuits named {cell}, not one")
    k = head[0]
    end = next((j for j in range(k + 1, len(lines)) if re.match(r"^\.ends", lines[j], re.I)), None)
    if end is None:
        raise CpTopError(f"the subcircuit {cell} has no .ends")
    # the ports may continue on '+' lines
    last = k
    while last + 1 < end and lines[last + 1].startswith("+"):
        last += 1
    ports = " ".join(lines[k:last + 1]).replace("\n+", " ").split()[2:]
    body = "\n".join(lines[last + 1:end])
    for net in added:
        if net in (p.upper() for p in ports):
            raise CpTopError(f"{net} is already a port of {cell}")
        if not re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", body, re.I):
            raise CpTopError(f"the subcircuit {cell} has no net {net}")
    lines[last] = lines[last] + " " + " ".join(added)
    return "\n".join(lines) + "\n"


def deck(header: Path, netlist: Path) -> str:
    return "\n".join([
        "cp_top: the summing node's capacitance on the extracted top (written by orctile.measure.cp_top)",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Ibias vdd ibias 10u",
        "Vref vref 0 {vdd/2}",
        "* CLK low: phi-bar and phi-bar-prime on, phi and phi-prime off",
        "Vclk clk 0 0",
        "Vin vin vref 0",
        "* VOUT held at VREF: the far plates of C_F and C_I at AC ground (benches/cp.sp)",
        "Vout vout vref 0",
        "* trim code 4: TRIM2 = 1",
        "Vtrim2 trim2 0 {vdd}",
        "Vtrim1 trim1 0 0",
        "Vtrim0 trim0 0 0",
        "Vsum sum 0 DC {vdd/2} AC 1",
        "Rinp inp vref 100meg",
        "Xdut vdd vss vref ibias clk vin vout trim2 trim1 trim0 sum inp sc_integrator",
        ".nodeset v(xdut.phi)=0 v(xdut.phib)={vdd} v(xdut.phip)=0 v(xdut.phipb)={vdd} v(xdut.phibar)={vdd} "
        "v(xdut.phibarb)=0 v(xdut.phibarp)={vdd} v(xdut.phibarpb)=0",
        ".control",
        "set num_threads=1",
        "op",
        "* 316 kHz, 1 MHz, 3.16 MHz and 10 MHz: the reading at 1 MHz (index 1)",
        "ac dec 2 316k 10meg",
        "let w = 2 * pi * frequency",
        "let total = imag(-i(vsum)) / w * 1e15",
        "let top_total_ff = total[1]",
        "let top_total_316k_ff = total[0]",
        "let top_total_10meg_ff = total[3]",
        "let dev = abs(total[0] - top_total_ff)",
        "let dev = max(dev, abs(total[2] - top_total_ff))",
        "let dev = max(dev, abs(total[3] - top_total_ff))",
        "let top_spread_pct = 100 * dev / top_total_ff",
        *[f'echo "{f} = $&{f}"' for f in FIGURES],
        ".endc",
        ".end",
    ]) + "\n"


def read(log: str) -> dict[str, float]:
    """The figures of a run; fails on a missing, doubled or non-finite figure."""
    out: dict[str, float] = {}
    for line in log.splitlines():
        m = FIGURE_RE.match(line.strip())
        if not m:
            continue
        name = m.group(1)
        try:
            value = float(m.group(2))
        except ValueError:
            raise CpTopError(f"{line.strip()} is not a number") from None
        if not math.isfinite(value):
            raise CpTopError(f"{line.strip()} is not finite")
        if name in out:
            raise CpTopError(f"{name} printed twice")
        out[name] = value
    missing = [f for f in FIGURES if f not in out]
    if missing:
        raise CpTopError(f"the run printed no {', '.join(missing)}")
    return out


def main() -> int:
    try:
        env = trim.command_env()
        bench_netlist = env.run_dir / "top_ports.spice"
        bench_netlist.write_text(with_ports(env.netlist.read_text()))
        log = trim.run(deck(env.header, bench_netlist), env.run_dir, env.spiceinit, name="cp_top")
        figures = read(log)
    except (CpTopError, trim.TrimError, OSError) as e:
        print(f"cp_top: {e}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
