"""Via stacks between any two metals from Metal1 to TopMetal1 (architecture section 4.8).

A stack at a point draws, at every level between the two metals, the via's cut array and a landing on each metal:
a box holding the array with the largest enclosure of the cut ("SG13G2 Open Source Layout Rules", 5.16 to 5.22,
through orctile.devices.via), grown where needed to the metal's minimum width and area (M1.a/M1.d, Mn.a/Mn.d,
TM1.a). The array's size comes from the wire width, or from a current: the cuts a current needs at the kit's
average DC current limit of the via layer, read from the kit's technology LEF (DCCURRENTDENSITY AVERAGE).

The unit of a via layer's current limit is mA per cut. What each source says:
- "IHP SG13G2 Open Source Process Specification" (Rev. 1.2), section 2.15 "Maximum Current Densities (11 years
  @105 C)": Via1 to Via4 (JMAXVIA1..JMAXVIA4) 0.4 mA/Via, TopVia1 (JMAXTVIA1) 1.4 mA/Via, TopVia2
  10 mA/Via, Contact 0.3 mA/Cnt; metals in mA/um of width (Metal1 1 for w > 0.36 um, Metal2 to Metal5 2 for
  w > 0.3 um, TopMetal1 15), with a fixed 0.36 mA (Metal1) or 0.6 mA (Metal2 to Metal5) for narrower lines.
  Attachment A, A.v: the values come from electromigration measurements, under 0.01 % failures in 11 years
  of operation at 105 C.
- "SG13G2 Open Source Layout Rules" (Rev. 0.4) has no current-density section; it lists that Process
  Specification as reference document [RD 1] (section 1.3). Its V1.a, Vn.a and TV1.a fix the cut size (min. and
  max. width), so a limit per cut is all a via layer needs.
- The kit's technology LEF writes DCCURRENTDENSITY AVERAGE 0.4 on Via1 to Via4, 1.4 on TopVia1 and 10 on TopVia2,
  with no unit on any cut layer (Metal4's line carries the comment "mA/um"): the Process Specification's
  per-via numbers, one for one, as its metal values (1, 2, 15, 16) are the specification's mA/um.
- "LEF/DEF 5.8 Language Reference", LEF Syntax, Layer (Cut), DCCURRENTDENSITY: the value is the DC current "a via
  cut of a certain area can handle", in mA/um2 of cut; CUTAREA lists cut areas in um2 and TABLEENTRIES the
  density for each, interpolated linearly.
So the kit's LEF puts the per-via limit under a keyword that LEF defines per um2 of cut. Read as LEF defines it,
a 0.19 um Via1 cut would carry 0.4 x 0.0361 = 0.0144 mA, about 28 times under the foundry's 0.4 mA; the foundry's
document sets the limit, so the LEF number is taken as mA per cut (0.4 mA per Via1 cut at 105 C).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as kdb

from orctile.devices.draw import rect
from orctile.devices.draw import round_um as _r
from orctile.devices.via import cut_boxes, via_rules
from orctile.tech import KitError, kit_root, tech

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"  # the kit's technology LEF (current limits)

Box = tuple[float, float, float, float]


def min_width(metal: str) -> float:
    """Minimum width of a metal: M1.a, Mn.a (Metal2..Metal5) or TM1.a."""
    return tech().rule({"Metal1": "M1.a", "TopMetal1": "TM1.a"}.get(metal, "Mn.a"))


def min_area(metal: str) -> float:
    """Minimum area in um2: M1.d, Mn.d; TopMetal1 has none beyond its width."""
    if metal == "TopMetal1":
        return 0.0
    return tech().rule("M1.d" if metal == "Metal1" else "Mn.d")


def min_space(metal: str) -> float:
    """Minimum space of narrow lines: M1.b, Mn.b or TM1.b."""
    return tech().rule({"Metal1": "M1.b", "TopMetal1": "TM1.b"}.get(metal, "Mn.b"))


_NUMBER = r"[0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?"


def lef_dc_current_limit(lef_text: str, layer: str, source: str = "technology LEF") -> float:
    """The single value of DCCURRENTDENSITY AVERAGE in `layer`'s block of a LEF text; KitError if the layer or the
    statement is missing, given twice, not one positive number (a CUTAREA table included), or lacks its ';'."""
    m = re.search(rf"^\s*LAYER\s+{re.escape(layer)}\s*$(.*?)^\s*END\s+{re.escape(layer)}\s*$", lef_text,
                  re.M | re.S)
    if not m:
        raise KitError(f"layer {layer} is not in the kit's {source}")
    body = re.sub(r"#[^\n]*", "", m.group(1))  # LEF comments run from '#' to the end of the line
    found = re.findall(r"\bDCCURRENTDENSITY\b([^;]*)(;?)", body)
    if not found:
        raise KitError(f"layer {layer} of the kit's {source} has no DCCURRENTDENSITY AVERAGE")
    if len(found) > 1:
        raise KitError(f"layer {layer} of the kit's {source} gives DCCURRENTDENSITY {len(found)} times")
    text, semicolon = found[0]
    v = re.fullmatch(rf"\s*AVERAGE\s+({_NUMBER})\s*", text)
    if not semicolon or not v or float(v.group(1)) <= 0:
        shown = " ".join(["DCCURRENTDENSITY", *text.split()]) + semicolon
        raise KitError(f"layer {layer} of the kit's {source}: '{shown}' is not one positive value")
    return float(v.group(1))


@lru_cache(maxsize=None)
def dc_current_limit(layer: str) -> float:
    """DCCURRENTDENSITY AVERAGE of a layer in the kit's technology LEF: mA per um of width for a metal, mA per cut
    for a via (the Process Specification's per-via limit; LEF itself defines a cut layer's value per um2, see the
    module note)."""
    path = kit_root() / TECH_LEF
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return lef_dc_current_limit(path.read_text(), layer, path.name)


def cuts_for_current(via: str, current_ma: float) -> int:
    """Fewest cuts of `via` that carry current_ma at the kit's limit of mA per cut (at least 1)."""
    if via not in VIA_ABOVE.values():
        raise ValueError(f"{via} is not one of {', '.join(VIA_ABOVE.values())}")
    if not math.isfinite(current_ma) or current_ma < 0:
        raise ValueError(f"current {current_ma} mA is negative or not a number")
    per_cut_ma = dc_current_limit(via)  # Process Specification 2.15: mA/Via (module note)
    return max(1, math.ceil(current_ma / per_cut_ma - 1e-9))


def landing(metal: str, box: Box) -> Box:
    """The box grown about its centre to the metal's minimum width, then lengthened along its longer side to the
    minimum area (on the grid)."""
    t = tech()
    x1, y1, x2, y2 = box
    w = min_width(metal)
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    dx, dy = max(x2 - x1, w), max(y2 - y1, w)
    need = min_area(metal)
    if dx * dy < need - 1e-12:
        if dx >= dy:
            dx = need / dy
        else:
            dy = need / dx
    hx, hy = t.snap(dx / 2), t.snap(dy / 2)
    return (_r(t.snap(cx, up=False) - hx), _r(t.snap(cy, up=False) - hy), _r(t.snap(cx, up=False) + hx),
            _r(t.snap(cy, up=False) + hy))


@dataclass
class ViaStack:
    """From metal `bottom` to metal `top` at centre (x, y) um; the cut area w x h um (default: one cut), or enough
    cuts for current_ma, whichever is larger."""

    bottom: str
    top: str
    x: float
    y: float
    w: float | None = None
    h: float | None = None
    current_ma: float | None = None

    def __post_init__(self):
        if self.bottom not in METALS or self.top not in METALS:
            raise ValueError(f"a via stack joins two of {', '.join(METALS)}, not {self.bottom} and {self.top}")
        if METALS.index(self.bottom) >= METALS.index(self.top):
            raise ValueError(f"{self.bottom} is not below {self.top}")

    @property
    def levels(self) -> list[tuple[str, str, str]]:
        """(metal below, via, metal above) for every level of the stack."""
        i, j = METALS.index(self.bottom), METALS.index(self.top)
        return [(METALS[k], VIA_ABOVE[METALS[k]], METALS[k + 1]) for k in range(i, j)]

    def _box(self, via: str) -> Box:
        """The box that holds this level's cut array (enclosure included): the given size, at least one cut, and a
        near-square array of the cuts the current needs."""
        r = via_rules(via)
        w, h = self.w or 0.0, self.h or 0.0
        n = cuts_for_current(via, self.current_ma) if self.current_ma else 1
        cols = math.ceil(math.sqrt(n))
        rows = math.ceil(n / cols)
        big = r.array_count is not None and rows > r.array_count and cols > r.array_count
        space = r.array_space_um if big else r.space_um  # V1.b1 / Vn.b1 in a big array
        w = max(w, cols * r.size_um + (cols - 1) * space + 2 * r.enclosure_um)
        h = max(h, rows * r.size_um + (rows - 1) * space + 2 * r.enclosure_um)
        t = tech()
        hx, hy = t.snap(w / 2), t.snap(h / 2)
        x, y = t.snap(self.x, up=False), t.snap(self.y, up=False)
        return (_r(x - hx), _r(y - hy), _r(x + hx), _r(y + hy))

    def shapes(self) -> dict[str, list[Box]]:
        """Boxes per layer name (metals and vias) that draw() would draw."""
        out: dict[str, list[Box]] = {}
        for below, via, above in self.levels:
            box = self._box(via)
            cuts = cut_boxes(via, *box)
            if not cuts:
                raise ValueError(f"{via} box {box} holds no cut")
            if self.current_ma and len(cuts) < cuts_for_current(via, self.current_ma):
                raise ValueError(f"{via} box {box} holds {len(cuts)} cuts, {self.current_ma} mA needs more")
            out.setdefault(via, []).extend(cuts)
            for metal in (below, above):
                out.setdefault(metal, []).append(landing(metal, box))
        return out

    def draw(self, cell: kdb.Cell) -> dict[str, list[Box]]:
        """Draw every level into `cell`; returns the boxes drawn per layer."""
        boxes = self.shapes()
        for layer, items in boxes.items():
            for b in items:
                rect(cell, layer, *b)
        return boxes

    def vias(self) -> dict[str, int]:
        """Cut count per via layer."""
        return {layer: len(items) for layer, items in self.shapes().items() if layer in VIA_ABOVE.values()}
