"""Small drawing helpers on klayout.db: lengths in um, rectangles on kit layers, labels, cut arrays."""
from __future__ import annotations

import klayout.db as kdb

from orctile.tech import tech

DBU = 0.001  # um per database unit; the kit's grid (5 nm) is a multiple of it


def dbu(x_um: float) -> int:
    """A length in um as database units; refuses lengths off the kit's grid."""
    n = round(x_um / DBU)
    step = round(tech().grid / DBU)
    if n % step:
        raise ValueError(f"{x_um} um is off the {tech().grid} um manufacturing grid")
    return n


def new_layout() -> kdb.Layout:
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout


def layer_index(layout: kdb.Layout, name: str, purpose: str = "drawing") -> int:
    ln, dt = tech().layer(name, purpose)
    return layout.layer(ln, dt)


def rect(cell: kdb.Cell, name: str, x1: float, y1: float, x2: float, y2: float,
         purpose: str = "drawing") -> kdb.Box:
    """Draw a rectangle on a kit layer; corners in um (any order)."""
    box = kdb.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
    cell.shapes(layer_index(cell.layout(), name, purpose)).insert(box)
    return box


def round_um(x: float) -> float:
    """A computed length in um rounded to 0.1 nm, so sums of rule values compare and print cleanly."""
    return round(x, 4)


def label_box(cell: kdb.Cell, metal: str, text: str, box: tuple[float, float, float, float]) -> None:
    """A port label at the centre of a metal box (x1, y1, x2, y2 in um), on the grid point below it."""
    t = tech()
    x1, y1, x2, y2 = box
    label(cell, metal, text, t.snap((x1 + x2) / 2, up=False), t.snap((y1 + y2) / 2, up=False))


def label(cell: kdb.Cell, metal: str, text: str, x: float, y: float) -> None:
    """A port label as text on the metal's text purpose (found by LVS in the top cell)."""
    cell.shapes(layer_index(cell.layout(), metal, "text")).insert(kdb.Text(text, dbu(x), dbu(y)))


def cut_positions(lo: float, hi: float, size: float, space: float, enclosure: float) -> list[float]:
    """Lower edges of as many cuts of `size` as fit in [lo, hi] with `enclosure` at both ends and
    `space` between, centred; returns [] when not even one fits."""
    room = hi - lo - 2 * enclosure
    n = int((room + space) / (size + space) + 1e-6)  # 1e-6 absorbs float error at an exact fit
    if n < 1:
        return []
    pitch = size + space
    used = n * size + (n - 1) * space
    g = tech().grid
    start = lo + enclosure + round(((room - used) / 2) / g) * g
    return [round(start + i * pitch, 4) for i in range(n)]
