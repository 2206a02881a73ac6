"""clockgen: phi, phi-prime, phi-bar and phi-bar-prime with their complements from the single clock CLK (architecture
sections 4.7, 5.5; design review LR3), placed by code and routed by orctile.route.router.

A cross-coupled NOR pair makes the two phases: NP = NOR(CLKB, PHIBAR) rises once CLK is high and the phi-bar
switches are off, NB = NOR(CLK, PHI) once CLK is low and the phi switches are off. Each feeds a chain of
long-channel inverters (the non-overlap delay) and a splitter: two buffers to a strong node S, the complement
driver XB = not S, and the phase driver X = not (not S) one small inverter later, so the true phase is the last to
switch off and is the one fed back. Each side is split twice: phi-prime (phi-bar-prime) from the chain first; a
second, shorter chain after its S makes phi (phi-bar), so the primed phase's switches open and close earlier than
the other's: phi-prime's before phi's (bottom-plate sampling), phi-bar-prime's, which join the summing node, before
phi-bar's on VOUT. Every gate is a logic.py cell in its own guard rings (a ptap ring round its NMOS, an ntap ring
round its PMOS). The LVS reference is the hand-written cells/clockgen.spice.

Ports: CLK; PHI, PHIB (phi and its complement), PHIP, PHIPB (phi-prime), PHIBAR, PHIBARB (phi-bar), PHIBARP,
PHIBARPB (phi-bar-prime); VDD, VSS. A transmission gate takes the phase on its NMOS gate (C) and the complement on
its PMOS gate (CB).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from orctile import spice
from orctile.devices.draw import dbu, label_box, new_layout
from orctile.devices.draw import round_um as _r
from orctile.primitives.logic import Inverter, Logic, Nor2
from orctile.route.router import Router, pins_of
from orctile.tech import tech

PORTS = ["CLK", "PHI", "PHIB", "PHIP", "PHIPB", "PHIBAR", "PHIBARB", "PHIBARP", "PHIBARPB", "VDD", "VSS"]
GAP_X_UM = 2.5  # routing room between cells in a row (over NW.b1, the widest well space)
GAP_Y_UM = 5.0  # routing room between rows


@dataclass
class ClockGen:
    """The gates (logic.py cells) and the chain lengths: n_delay long-channel inverters after each NOR (the
    non-overlap), n_early after each primed phase's split (its lead); both even, so the chains keep the polarity."""

    inv: Logic = field(default_factory=lambda: Inverter(1.0, 2.0, drive=1, name="inv_x1"))
    buf: Logic = field(default_factory=lambda: Inverter(1.0, 2.0, drive=2, name="inv_x2"))
    drv: Logic = field(default_factory=lambda: Inverter(1.0, 2.0, drive=3, name="inv_x3"))
    nor: Logic = field(default_factory=lambda: Nor2(1.0, 2.0, drive=1, name="nor2_x1"))
    dly: Logic = field(default_factory=lambda: Inverter(0.5, 1.0, 4.1, 4.1, 1, "inv_dly"))
    dly_early: Logic = field(default_factory=lambda: Inverter(0.5, 1.0, 4.7, 4.7, 1, "inv_dly_early"))
    n_delay: int = 4
    n_early: int = 2
    name: str = "clockgen"

    def __post_init__(self):
        for what, n in (("n_delay", self.n_delay), ("n_early", self.n_early)):
            if n < 2 or n % 2:
                raise ValueError(f"{what} = {n}: a chain needs an even number of inverters, at least 2")

    @property
    def gates(self) -> dict[str, Logic]:
        return {"inv": self.inv, "buf": self.buf, "drv": self.drv, "nor": self.nor, "dly": self.dly,
                "dly_early": self.dly_early}

    def rows(self) -> list[list[tuple[str, str, dict[str, str]]]]:
        """Instances in placement rows, each (name, gate, {port: net}), in signal order; VDD and VSS implied."""
        def chain(tag: str, gate: str, src: str, n: int) -> tuple[list, str]:
            out, prev = [], src
            for i in range(n):
                out.append((f"x{tag}{i}", gate, {"A": prev, "Y": f"{tag}{i}"}))
                prev = f"{tag}{i}"
            return out, prev

        def split(tag: str, src: str, x: str, xb: str) -> tuple[list, str]:
            s = f"{tag}_s"
            return [(f"x{tag}1", "inv", {"A": src, "Y": f"{tag}_1"}),
                    (f"x{tag}2", "buf", {"A": f"{tag}_1", "Y": s}),
                    (f"x{tag}xb", "drv", {"A": s, "Y": xb}),
                    (f"x{tag}m", "inv", {"A": s, "Y": f"{tag}_m"}),
                    (f"x{tag}x", "drv", {"A": f"{tag}_m", "Y": x})], s

        d1, e1 = chain("dp", "dly", "np", self.n_delay)
        s1, sps = split("sp", e1, "PHIP", "PHIPB")
        d2, e2 = chain("dq", "dly_early", sps, self.n_early)
        s2, _ = split("sa", e2, "PHI", "PHIB")
        d3, e3 = chain("db", "dly", "nb", self.n_delay)
        s3, sqs = split("sq", e3, "PHIBARP", "PHIBARPB")
        d4, e4 = chain("dr", "dly_early", sqs, self.n_early)
        s4, _ = split("sb", e4, "PHIBAR", "PHIBARB")
        top = [("xnp", "nor", {"A": "clkb", "B": "PHIBAR", "Y": "np"})] + d1 + s1
        mid = (d2 + s2)[::-1]  # right to left: it starts under phi-prime's split and ends by the phi-bar NOR
        bot = [("xclk", "inv", {"A": "CLK", "Y": "clkb"}), ("xnb", "nor", {"A": "CLK", "B": "PHI", "Y": "nb"})] + d3 + s3
        bar = (d4 + s4)[::-1]  # right to left: it starts under phi-bar-prime's split and ends under the NORs
        return [top, mid, bot, bar]

    def instances(self) -> list[tuple[str, str, dict[str, str]]]:
        return [i for row in self.rows() for i in row]

    def cell(self, layout: kdb.Layout | None = None) -> kdb.Cell:
        layout = layout or new_layout()
        top = layout.create_cell(self.name)
        t = tech()
        cells = {k: g.cell(layout) for k, g in self.gates.items()}
        # rows from the top down, cells left to right with their boxes' lower edges on the row's baseline
        insts, pins = {}, []
        y_top = 0.0
        for row in self.rows():
            height = max(cells[g].dbbox().height() for _, g, _ in row)
            base = _r(y_top - height)
            x = 0.0
            for name, g, nets in row:
                b = cells[g].dbbox()
                dx, dy = t.snap(x - b.left), t.snap(base - b.bottom)
                inst = top.insert(kdb.CellInstArray(cells[g].cell_index(), kdb.Trans(dbu(dx), dbu(dy))))
                insts[name] = inst
                pins += pins_of(top, inst, {**nets, "VDD": "VDD", "VSS": "VSS"}, name)
                x = _r(x + b.width() + GAP_X_UM)
            y_top = _r(base - GAP_Y_UM)
        self.router = Router(top, pins)
        self.routes = self.router.route()
        # each port labelled on one pin of its net, in the top cell
        for port in PORTS:
            p = next(p for p in pins if p.net == port)
            label_box(top, p.layer, port, p.box)
        layout.update()  # sorts the new instances; KLayout 0.30 aborts in begin_shapes_rec of an unsorted cell
        return top

    def spice(self) -> str:
        """The generator's own netlist: the gates' subcircuits and the instances (the LVS reference is the
        hand-written cells/clockgen.spice)."""
        lines = []
        for name, g, nets in self.instances():
            gate = self.gates[g]
            lines.append(f"{name} {' '.join({**nets, 'VDD': 'VDD', 'VSS': 'VSS'}[p] for p in gate.ports)} "
                         f"{gate.name}")
        top = spice.render("subckt", module=__name__, name=self.name, ports=PORTS, lines=lines)
        subs = [g.spice().split("\n", 1)[1] for g in self.gates.values()]  # each without its own first line
        return top + "".join(subs)
