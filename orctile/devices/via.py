"""Via arrays between neighbouring metals: Via1 to Via4 and TopVia1.

Every number is read through tech() by its name in "SG13G2 Open Source Layout Rules", sections 5.17
Metal(n=2-5), 5.19 Via1, 5.20 Via(n=2-4) and 5.21 TopVia1. The cuts are drawn here, each at least
via_enclosure(via) inside the box the caller passes; the metals below and above are the caller's and must
cover that box.
"""
from __future__ import annotations

from typing import NamedTuple

import klayout.db as kdb

from orctile.devices.draw import cut_positions, rect
from orctile.tech import tech

VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")


class ViaRules(NamedTuple):
    """Rule values of one via in um, and the rule names they come from."""
    size_um: float
    space_um: float
    array_space_um: float | None  # wider space in big arrays, or None where no rule asks for one
    array_count: int | None  # "more than N rows and more than N columns"
    enclosure_um: float  # the largest enclosure of the cut by the metal below or above
    names: tuple[str, ...]


def _names(via: str) -> dict:
    if via == "Via1":
        # 5.19 Via1 (cut, Metal1 below) and 5.17 Metal(n) enclosure of Via(n-1) (Metal2 above)
        return {"a": "V1.a", "b": "V1.b", "b1": "V1.b1", "nr": "V1.b1_nr",
                "enc": ("V1.c", "V1.c1", "Mn.c", "Mn.c1")}
    if via in ("Via2", "Via3", "Via4"):
        # 5.20 Via(n=2-4) (cut, Metal(n) below) and 5.17 Metal(n) enclosure of Via(n-1) (Metal(n+1) above)
        return {"a": "Vn.a", "b": "Vn.b", "b1": "Vn.b1", "nr": "Vn.b1_nr",
                "enc": ("Vn.c", "Vn.c1", "Mn.c", "Mn.c1")}
    if via == "TopVia1":
        # 5.21 TopVia1: TV1.c by Metal5 below, TV1.d by TopMetal1 above; no big-array space
        return {"a": "TV1.a", "b": "TV1.b", "b1": None, "nr": None, "enc": ("TV1.c", "TV1.d")}
    raise ValueError(f"via '{via}' is not one of {', '.join(VIAS)}")


def via_rules(via: str) -> ViaRules:
    """Cut size, spacing, big-array spacing and enclosure of `via`, read from the kit by rule name."""
    n = _names(via)
    t = tech()
    b1 = t.rule(n["b1"]) if n["b1"] else None  # Vn.b1 / V1.b1: space in an array of more than nr x nr
    nr = int(t.rule(n["nr"])) if n["nr"] else None  # V1.b1_nr / Vn.b1_nr: the row and column count of that rule
    # end-of-line (c1) and plain (c) enclosures of both metals: the largest keeps any orientation clean
    enc = max(t.rule(r) for r in n["enc"])
    names = tuple(r for r in (n["a"], n["b"], n["b1"], n["nr"], *n["enc"]) if r)
    return ViaRules(t.rule(n["a"]), t.rule(n["b"]), b1, nr, enc, names)


def via_enclosure(via: str) -> float:
    """Margin in um that the metal boxes below and above must keep around the cut array of `via`:
    the largest of the cut's enclosure rules by either metal, end-of-line variants included."""
    return via_rules(via).enclosure_um


def _positions(lo: float, hi: float, size: float, space: float, enclosure: float) -> list[float]:
    return cut_positions(lo, hi, size, space, enclosure)


def cut_boxes(via: str, x1: float, y1: float, x2: float, y2: float) -> list[tuple[float, float, float, float]]:
    """The cuts (x1, y1, x2, y2 in um) that via_array would draw in the box, without drawing them."""
    r = via_rules(via)
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    # V1.b1 / Vn.b1, note 1: the wider space is needed in one direction only once the array has more than
    # nr rows and more than nr columns; try it in x and in y and keep the layout with more cuts
    choices = [(r.space_um, r.space_um)]
    if r.array_space_um is not None:
        choices += [(r.array_space_um, r.space_um), (r.space_um, r.array_space_um)]
    best: tuple[list[float], list[float]] = ([], [])
    for sx, sy in choices:
        xs = _positions(x1, x2, r.size_um, sx, r.enclosure_um)
        ys = _positions(y1, y2, r.size_um, sy, r.enclosure_um)
        big = r.array_count is not None and len(xs) > r.array_count and len(ys) > r.array_count
        if big and sx == r.space_um and sy == r.space_um:
            continue
        if len(xs) * len(ys) > len(best[0]) * len(best[1]):
            best = (xs, ys)
    s = r.size_um
    return [(x, y, round(x + s, 4), round(y + s, 4)) for x in best[0] for y in best[1]]


def via_array(cell: kdb.Cell, via: str, x1: float, y1: float, x2: float, y2: float,
              layer: str | None = None) -> int:
    """Fill the box (um) with as many cuts of `via` as fit, via_enclosure(via) inside its edges, and
    return the count; raises ValueError when not one cut fits. The caller draws the metals over the box.
    `layer` draws the same cuts on another kit layer (the MIM's Vmim takes TopVia1's rules)."""
    cuts = cut_boxes(via, x1, y1, x2, y2)
    if not cuts:
        r = via_rules(via)
        raise ValueError(f"{via} box {abs(x2 - x1):.3f} x {abs(y2 - y1):.3f} um holds no {r.size_um} um cut "
                         f"with {r.enclosure_um} um enclosure")
    name = layer or via
    for c in cuts:
        rect(cell, name, *c)
    return len(cuts)
