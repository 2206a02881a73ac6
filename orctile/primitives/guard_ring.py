"""Guard ring: a closed ring of tap diffusion round a box (architecture section 4.6).

'ptap': P+ Activ in pSD on the substrate, tied to the substrate net. 'ntap': N+ Activ in an n-well that covers the
ring and everything inside it, tied to the well's supply. The ring is one Activ polygon with a hole, Metal1 over
all of it, and contacts along all four sides; the corners hold contacts too. Every number is a rule of "SG13G2 Open
Source Layout Rules" read through orctile.tech.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from orctile.devices.draw import cut_positions, dbu, label_box, layer_index, new_layout, rect
from orctile.devices.draw import round_um as _r
from orctile.tech import tech

Box = tuple[float, float, float, float]
KINDS = ("ptap", "ntap")


def _ring(cell: kdb.Cell, layer: str, inner: Box, width: float) -> None:
    """A closed square ring of `width` round the box `inner` on a kit layer, as one polygon with a hole."""
    x1, y1, x2, y2 = inner
    outer = kdb.Box(dbu(_r(x1 - width)), dbu(_r(y1 - width)), dbu(_r(x2 + width)), dbu(_r(y2 + width)))
    hole = kdb.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))
    poly = kdb.Polygon(outer)
    poly.insert_hole(hole)
    cell.shapes(layer_index(cell.layout(), layer)).insert(poly)


@dataclass
class GuardRing:
    """kind 'ptap' or 'ntap'; inner = (x1, y1, x2, y2) um, the hole the ring leaves free; width of the
    diffusion, by default one contact with its enclosure on both sides (Cnt.a + 2 Cnt.c)."""

    kind: str
    inner: Box
    width: float | None = None
    name: str = "guard_ring"

    def __post_init__(self):
        t = tech()
        if self.kind not in KINDS:
            raise ValueError(f"guard ring kind '{self.kind}' is neither ptap nor ntap")
        w = t.snap(t.rule("Cnt.a") + 2 * t.rule("Cnt.c"))
        if self.width is None:
            self.width = w
        if self.width < w - 1e-9:
            raise ValueError(f"ring width {self.width} um holds no contact (at least {w} um)")
        x1, y1, x2, y2 = self.inner
        if x2 - x1 < t.rule("Act.b") or y2 - y1 < t.rule("Act.b"):  # Act.b: the hole is an Activ notch
            raise ValueError(f"ring hole {x2 - x1:.3f} x {y2 - y1:.3f} um is narrower than Act.b")
        for v in self.inner:
            dbu(v)  # off the grid raises

    def draw(self, cell: kdb.Cell) -> dict[str, Box]:
        """Draw the ring into `cell`; returns 'B', the Metal1 of its left side (for a label or a via), and
        'inner', the hole."""
        t = tech()
        w, (x1, y1, x2, y2) = self.width, self.inner
        _ring(cell, "Activ", self.inner, w)
        _ring(cell, "Metal1", self.inner, w)  # Metal1 as wide as the diffusion: M1.c, M1.c1 hold inside it
        cnt, enc, space = t.rule("Cnt.a"), t.rule("Cnt.c"), t.rule("Cnt.b")
        ox1, oy1, ox2, oy2 = _r(x1 - w), _r(y1 - w), _r(x2 + w), _r(y2 + w)
        # bottom and top sides run the full outer width; the left and right sides between them, Cnt.b clear
        # of the corner contacts
        for yb in (oy1, y2):
            for x in cut_positions(ox1, ox2, cnt, space, enc):
                for y in cut_positions(yb, _r(yb + w), cnt, space, enc):
                    rect(cell, "Cont", x, y, _r(x + cnt), _r(y + cnt))
        lo, hi = _r(y1 - enc + space - enc), _r(y2 + enc - space + enc)
        for xb in (ox1, x2):
            for x in cut_positions(xb, _r(xb + w), cnt, space, enc):
                for y in cut_positions(lo, hi, cnt, space, enc):
                    rect(cell, "Cont", x, y, _r(x + cnt), _r(y + cnt))
        if self.kind == "ptap":
            g = t.rule("pSD.c1")  # pSD enclosure of P+ Activ in PWell
            _ring(cell, "pSD", (_r(x1 + g), _r(y1 + g), _r(x2 - g), _r(y2 - g)), _r(w + 2 * g))
        else:
            g = t.rule("NW.e1")  # n-well enclosure of the N+ tie; the well fills the hole
            rect(cell, "NWell", _r(ox1 - g), _r(oy1 - g), _r(ox2 + g), _r(oy2 + g))
        return {"B": (ox1, y1, x1, y2), "inner": self.inner}

    def cell(self, layout: kdb.Layout | None = None, port: str = "B") -> kdb.Cell:
        """A standalone ring with its net labelled `port` on Metal1."""
        layout = layout or new_layout()
        cell = layout.create_cell(self.name)
        label_box(cell, "Metal1", port, self.draw(cell)["B"])
        return cell



@dataclass
class GuardRingCell:
    """The primitive signed off on its own: an HV NMOS in a ptap ring (bulk VSS) and an HV PMOS in an ntap ring
    (bulk VDD), each a row of `fingers` of w_finger_um x l_um drawn by orctile.devices.mos_row with its ring.
    Ports: DN GN SN VSS DP GP SP VDD."""

    w_finger_um: float = 2.0
    l_um: float = 0.45
    fingers: int = 2
    name: str = "guard_ring"

    def __post_init__(self):
        from orctile.devices.mos_row import MosRow  # mos_row draws its rings with this module

        self.rows = {}
        for kind, tag, bulk in (("nmos", "N", "VSS"), ("pmos", "P", "VDD")):
            d, g, s = f"D{tag}", f"G{tag}", f"S{tag}"
            diffs = [s if i % 2 == 0 else d for i in range(self.fingers + 1)]
            self.rows[tag] = MosRow(kind, self.w_finger_um, self.l_um, [g] * self.fingers, diffs,
                                    gate_order=[g], diff_order=[s, d], bulk=bulk, guard_ring=True)

    @property
    def ports(self) -> list[str]:
        return ["DN", "GN", "SN", "VSS", "DP", "GP", "SP", "VDD"]

    def cell(self, layout: kdb.Layout | None = None) -> kdb.Cell:
        """The NMOS at the left, the PMOS to its right with its n-well NW.b1 clear of the NMOS ring."""
        from orctile.primitives.diff_pair import label_pins

        t = tech()
        layout = layout or new_layout()
        cell = layout.create_cell(self.name)
        x = 0.0
        for tag, row in self.rows.items():
            sub = layout.create_cell(f"{self.name}_{tag.lower()}")
            pins = row.draw(sub)
            box = sub.dbbox()
            dx = t.snap(x - box.left)
            cell.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(dbu(dx), 0)))
            moved = {k: (_r(a + dx), b, _r(c + dx), d) for k, (a, b, c, d) in pins.items()}
            label_pins(cell, row, moved, [p for p in self.ports if p in moved or p == row.bulk])
            x = _r(dx + box.right + t.rule("NW.b1"))  # NW.b1: p-well between n-wells of different nets
        return cell

    def spice(self) -> str:
        from orctile import spice

        lines = []
        for tag, row in self.rows.items():
            lines += row.spice_lines(prefix=f"XM{tag}")
        return spice.render("subckt", module=__name__, name=self.name, ports=self.ports, lines=lines)
