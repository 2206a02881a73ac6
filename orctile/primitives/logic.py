"""Static CMOS gates of thick-oxide devices for the clock generator: inverter, NAND2 and NOR2 (architecture
section 4.7).

Each gate is an NMOS row (bulk VSS, in a ptap guard ring) below a PMOS row (bulk VDD, in an ntap guard ring), both
drawn by orctile.devices.mos_row: gates leave each row on Metal2 straps on the side facing the other row (the PMOS
row is mirrored), diffusions on Metal2 straps on the far side; the source strap of the supply lands on its ring.
Each net found in both rows (the inputs and Y) is joined by a Metal3 column with a Via2 on each strap; the input
and output ports are labelled on those columns, VDD and VSS on the rings' Metal1. `drive` puts that many copies of
the gate in parallel, as fingers of one row (series stacks mirrored, so neighbours share a diffusion).
Ports: A Y VDD VSS (inv), A B Y VDD VSS (nand2, nor2); the series stack's inner node is X.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from orctile import spice
from orctile.devices.draw import dbu, label_box, new_layout, rect
from orctile.devices.draw import round_um as _r
from orctile.devices.mos_row import MosRow
from orctile.devices.via import via_array, via_rules
from orctile.tech import tech

KINDS = ("inv", "nand2", "nor2")
Box = tuple[float, float, float, float]


def _parallel(inputs: list[str], drive: int, rail: str) -> tuple[list[str], list[str]]:
    """Fingers of the inputs in parallel between the rail and Y: gates and diffusions (rail, Y, rail, ...)."""
    gates = inputs * drive
    return gates, [rail if i % 2 == 0 else "Y" for i in range(len(gates) + 1)]


def _series(drive: int, rail: str) -> tuple[list[str], list[str]]:
    """Two-high stacks rail - A - X - B - Y, every other one mirrored (Y - B - X - A - rail) to share diffusions."""
    gates, diffs = [], [rail]
    for k in range(drive):
        gates += ["A", "B"] if k % 2 == 0 else ["B", "A"]
        diffs += ["X", "Y"] if k % 2 == 0 else ["X", rail]
    return gates, diffs


@dataclass
class Logic:
    """kind 'inv', 'nand2' or 'nor2'; w_n_um, w_p_um the finger width of each NMOS and PMOS finger, l_n_um, l_p_um
    their lengths; drive the number of gates in parallel (1, 2, 3 ...)."""

    kind: str = "inv"
    w_n_um: float = 1.0
    w_p_um: float = 2.0
    l_n_um: float = 0.45
    l_p_um: float = 0.40
    drive: int = 1
    name: str = ""

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"logic kind '{self.kind}' is not one of {', '.join(KINDS)}")
        if not isinstance(self.drive, int) or self.drive < 1:
            raise ValueError(f"drive {self.drive} is not a whole number of at least 1")
        self.name = self.name or f"{self.kind}_x{self.drive}"
        self.inputs = ["A"] if self.kind == "inv" else ["A", "B"]
        if self.kind == "inv":
            gn, dn = _parallel(["A"], self.drive, "VSS")
            gp, dp = _parallel(["A"], self.drive, "VDD")
        elif self.kind == "nand2":
            gn, dn = _series(self.drive, "VSS")
            gp, dp = _parallel(["A", "B"], self.drive, "VDD")
        else:
            gn, dn = _parallel(["A", "B"], self.drive, "VSS")
            gp, dp = _series(self.drive, "VDD")
        self.rows = {}
        for tag, kind, w, l, gates, diffs, rail in (("n", "nmos", self.w_n_um, self.l_n_um, gn, dn, "VSS"),
                                                    ("p", "pmos", self.w_p_um, self.l_p_um, gp, dp, "VDD")):
            order = [n for n in (rail, "X", "Y") if n in diffs]  # the rail nearest, so it is each device's source
            self.rows[tag] = MosRow(kind, w, l, gates, diffs, gate_order=list(self.inputs), diff_order=order,
                                    bulk=rail, guard_ring=True)

    @property
    def ports(self) -> list[str]:
        return [*self.inputs, "Y", "VDD", "VSS"]

    def draw(self, cell: kdb.Cell) -> dict[str, Box]:
        """Both rows as subcells of `cell`, joined; returns the port boxes: inputs and Y on Metal3, VDD and VSS on
        Metal1 (the rings' left sides)."""
        t = tech()
        layout = cell.layout()
        sub = {tag: layout.create_cell(f"{self.name}_{tag}") for tag in self.rows}
        pins = {tag: self.rows[tag].draw(sub[tag]) for tag in self.rows}
        bn, bp = sub["n"].dbbox(), sub["p"].dbbox()
        # NMOS row with its box's lower left at the origin; the PMOS row mirrored about y (gates face down),
        # NW.b1 above it: the space the guard_ring primitive keeps between a ptap ring and an n-well
        dxn, dyn = t.snap(-bn.left), t.snap(-bn.bottom)
        dxp = t.snap(-bp.left)
        dyp = _r(bn.height() + t.rule("NW.b1") + bp.top)
        cell.insert(kdb.CellInstArray(sub["n"].cell_index(), kdb.Trans(dbu(dxn), dbu(dyn))))
        cell.insert(kdb.CellInstArray(sub["p"].cell_index(), kdb.Trans(kdb.Trans.M0, dbu(dxp), dbu(dyp))))
        placed = {"n": {k: (_r(x1 + dxn), _r(y1 + dyn), _r(x2 + dxn), _r(y2 + dyn)) for k, (x1, y1, x2, y2) in
                        pins["n"].items()},
                  "p": {k: (_r(x1 + dxp), _r(dyp - y2), _r(x2 + dxp), _r(dyp - y1)) for k, (x1, y1, x2, y2) in
                        pins["p"].items()}}
        # Metal3 columns over the straps' common span, one per joined net, at the router's spacing (Mn.e)
        v2 = via_rules("Via2")
        col_w = t.snap(max(t.rule("Mn.a"), v2.size_um + 2 * v2.enclosure_um))
        pitch = _r(col_w + t.rule("Mn.e"))
        joined = [*self.inputs, "Y"]
        x0 = max(placed[tag][n][0] for tag in placed for n in joined)
        out: dict[str, Box] = {}
        for k, net in enumerate(joined):
            x1 = _r(x0 + k * pitch)
            x2 = _r(x1 + col_w)
            ys = []
            for tag in ("n", "p"):
                sx1, sy1, sx2, sy2 = placed[tag][net]
                if sx2 < x2:  # the strap reaches on to the column on Metal2
                    rect(cell, "Metal2", sx2, sy1, x2, sy2)
                via_array(cell, "Via2", x1, sy1, x2, sy2)
                ys += [sy1, sy2]
            col = (x1, min(ys), x2, max(ys))
            rect(cell, "Metal3", *col)
            out[net] = col
        out["VSS"] = placed["n"]["VSS@body"]
        out["VDD"] = placed["p"]["VDD@body"]
        return out

    def cell(self, layout: kdb.Layout | None = None) -> kdb.Cell:
        """A standalone cell with its ports labelled: inputs and Y on Metal3, VDD and VSS on Metal1."""
        layout = layout or new_layout()
        cell = layout.create_cell(self.name)
        for port, box in self.draw(cell).items():
            label_box(cell, "Metal1" if port in ("VDD", "VSS") else "Metal3", port, box)
        layout.update()  # sorts the new instances; KLayout 0.30 aborts in begin_shapes_rec of an unsorted cell
        return cell

    def spice(self) -> str:
        lines = self.rows["n"].spice_lines("XMN") + self.rows["p"].spice_lines("XMP")
        return spice.render("subckt", module=__name__, name=self.name, ports=self.ports, lines=lines)


def Inverter(w_n_um: float = 1.0, w_p_um: float = 2.0, l_n_um: float = 0.45, l_p_um: float = 0.40, drive: int = 1,
             name: str = "") -> Logic:
    return Logic("inv", w_n_um, w_p_um, l_n_um, l_p_um, drive, name)


def Nand2(w_n_um: float = 1.0, w_p_um: float = 2.0, l_n_um: float = 0.45, l_p_um: float = 0.40, drive: int = 1,
          name: str = "") -> Logic:
    return Logic("nand2", w_n_um, w_p_um, l_n_um, l_p_um, drive, name)


def Nor2(w_n_um: float = 1.0, w_p_um: float = 2.0, l_n_um: float = 0.45, l_p_um: float = 0.40, drive: int = 1,
         name: str = "") -> Logic:
    return Logic("nor2", w_n_um, w_p_um, l_n_um, l_p_um, drive, name)
