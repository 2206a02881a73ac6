"""Substrate (ptap) and n-well (ntap) tie strips: Activ, a contact array, Metal1, and pSD or NWell."""
from __future__ import annotations

import klayout.db as kdb

from orctile.devices.draw import cut_positions, rect
from orctile.tech import tech


def contacts(cell: kdb.Cell, x1: float, y1: float, x2: float, y2: float, enclosure: float) -> int:
    """Fill a box with 0.16 um contacts (Cnt.a) at Cnt.b spacing, `enclosure` from its edges."""
    t = tech()
    size, space = t.rule("Cnt.a"), t.rule("Cnt.b")
    xs = cut_positions(x1, x2, size, space, enclosure)
    ys = cut_positions(y1, y2, size, space, enclosure)
    if len(xs) > t.rule("Cnt.b1_nr") and len(ys) > t.rule("Cnt.b1_nr"):  # Cnt.b1: wider space in big arrays
        space = t.rule("Cnt.b1")
        xs = cut_positions(x1, x2, size, space, enclosure)
        ys = cut_positions(y1, y2, size, space, enclosure)
    for x in xs:
        for y in ys:
            rect(cell, "Cont", x, y, x + size, y + size)
    return len(xs) * len(ys)


def tap(cell: kdb.Cell, kind: str, x1: float, y1: float, x2: float, y2: float, well: bool = False) -> dict:
    """A tie on the Activ box (x1, y1, x2, y2): 'ptap' to the substrate or 'ntap' to an n-well.

    Metal1 covers the contacts; a ptap gets pSD grown by pSD.c1; an ntap gets its own NWell grown by
    NW.e1 when `well` is true (a device's well otherwise encloses it). Returns the Metal1 box as 'B'.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"tap kind '{kind}' is neither ptap nor ntap")
    t = tech()
    enc = t.rule("Cnt.c")
    if round(min(x2 - x1, y2 - y1) - t.rule("Cnt.a") - 2 * enc, 6) < 0:
        raise ValueError(f"{kind} box {x2 - x1:.3f} x {y2 - y1:.3f} um holds no contact")
    rect(cell, "Activ", x1, y1, x2, y2)
    if contacts(cell, x1, y1, x2, y2, enc) == 0:
        raise ValueError(f"{kind} box at ({x1}, {y1}) holds no contact")
    # Metal1 over the contacts: M1.c1 end cap beyond the outer contacts, inside the Activ box
    m1 = (x1 + enc, y1 + enc - t.rule("M1.c1"), x2 - enc, y2 - enc + t.rule("M1.c1"))
    rect(cell, "Metal1", *m1)
    if kind == "ptap":
        g = t.rule("pSD.c1")
        rect(cell, "pSD", x1 - g, y1 - g, x2 + g, y2 + g)
    elif well:
        g = t.rule("NW.e1")
        rect(cell, "NWell", x1 - g, y1 - g, x2 + g, y2 + g)
    return {"B": m1}
