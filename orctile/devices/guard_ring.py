"""Guard ring: a closed ring of tap diffusion round a box (architecture section 4.6), drawn into a cell; the bulk of
orctile.devices.mos_row and the primitive orctile.primitives.guard_ring.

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
