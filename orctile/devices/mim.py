"""One cap_cmim unit: Metal5 bottom plate, MIM, a Vmim array and a TopMetal1 top plate.

Geometry follows "SG13G2 Open Source Layout Rules", section 6.11 MIM (and 5.21 TopVia1, 5.22 TopMetal1 for
the top plate); Vmim stands in for TopVia1 inside the MIM, as that section allows, and takes TopVia1's
rules. Size limits are the PCell library's cmim limits; the capacitance is the kit's cap_cmim model
(area and perimeter terms of its cmim_core model), read from the kit's ngspice model files at run time.
The top plate is PLUS and the bottom plate MINUS, as in the model's subcircuit.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as kdb

from orctile import spice
from orctile.devices.draw import dbu, label, label_box, rect
from orctile.devices.via import cut_boxes, via_array, via_enclosure
from orctile.tech import KitError, kit_root, tech

UNIT_FF = 100.0  # the project's unit capacitor, inside 80..150 fF (architecture section 5.2)
UNIT_RANGE_FF = (80.0, 150.0)  # architecture section 5.2
MODEL_DIR = "libs.tech/ngspice/models"
CORNER_LIB = "cornerCAP.lib"  # the kit's capacitor corners: .LIB sections that set cap_carea
CAP_CORNER = "cap_typ"  # typical section of the corner library

Box = tuple[float, float, float, float]


def _spice_number(text: str) -> float:
    """'40E-18' -> 4e-17, '1.5m' -> 1.5e-3; a kit value that is not a number raises KitError."""
    try:
        return spice.number(text)
    except ValueError as err:
        raise KitError(str(err)) from None


def _spice_product(text: str, params: dict) -> float:
    """A value that is a number, a parameter, or a product of these ('0.9*1.5E-15')."""
    value = 1.0
    for part in text.strip().strip("'{}").split("*"):
        part = part.strip()
        value *= params[part] if part in params else _spice_number(part)
    return value


@dataclass(frozen=True)
class CmimModel:
    """The kit's cap_cmim: C = CJ (l - SHORT)(w - NARROW) + 2 CJSW (l - SHORT + w - NARROW) in the
    cmim_core model's length unit (ngspice manual, "Semiconductor Capacitors"), at its TNOM."""
    cj: float  # F per (model length unit)^2
    cjsw: float  # F per model length unit
    unit_um: float  # um per model length unit (the subcircuit passes l/sf, w/sf)
    narrow: float = 0.0
    short: float = 0.0

    @property
    def area_ff_um2(self) -> float:
        return self.cj * 1e15 / self.unit_um ** 2

    @property
    def perimeter_ff_um(self) -> float:
        return self.cjsw * 1e15 / self.unit_um

    def c_ff(self, w_um: float, l_um: float) -> float:
        w = w_um / self.unit_um - self.narrow
        l = l_um / self.unit_um - self.short
        return (self.cj * w * l + 2 * self.cjsw * (w + l)) * 1e15


@lru_cache(maxsize=None)
def cmim_model(corner: str = CAP_CORNER) -> CmimModel:
    """Read cap_cmim's coefficients from the kit's ngspice models for a capacitor corner section."""
    folder = kit_root(tech().kit, tech().pdk_root) / MODEL_DIR
    path = folder / CORNER_LIB
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    text = path.read_text()
    m = re.search(rf"^\.LIB\s+{re.escape(corner)}\s*$(.*?)^\.ENDL\s+{re.escape(corner)}", text, re.M | re.S | re.I)
    if not m:
        raise KitError(f"section '{corner}' is not in the kit's {CORNER_LIB}")
    section = m.group(1)
    params = {}
    for p in re.finditer(r"^\.param\s+(\w+)\s*=\s*(\S+)", section, re.M | re.I):
        params[p.group(1)] = _spice_product(p.group(2), params)
    includes = re.findall(r"^\.include\s+(\S+)", section, re.M | re.I)
    for inc in includes:
        mod = (folder / inc.strip("'\"")).read_text()
        model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", mod, re.M | re.I | re.S)
        sub = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", mod, re.M | re.I | re.S)
        if not (model and sub):
            continue
        mp = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", model.group(1))}
        sf = re.search(r"^\.param\s+sf\s*=\s*(\S+)", sub.group(1), re.M | re.I)
        # the subcircuit hands the model l/sf and w/sf: lengths in units of sf metres
        if not sf or not re.search(r"cmim_core\s+l=l/sf\s+w=w/sf", sub.group(1), re.I):
            raise KitError(f"cap_cmim in the kit's {inc} no longer scales l and w by sf")
        if "cj" not in mp or "cjsw" not in mp:
            raise KitError(f"cmim_core in the kit's {inc} has no CJ or CJSW")
        return CmimModel(cj=_spice_product(mp["cj"], params), cjsw=_spice_product(mp["cjsw"], params),
                         unit_um=_spice_number(sf.group(1)) * 1e6,
                         narrow=_spice_product(mp.get("narrow", "0"), params),
                         short=_spice_product(mp.get("short", "0"), params))
    raise KitError(f"no file included by '{corner}' in the kit's {CORNER_LIB} defines cap_cmim and cmim_core")


def size_limits_um() -> tuple[float, float]:
    """Smallest and largest side in um: the PCell's cmim_minLW / cmim_maxLW, MIM.a, and TM1.a for the
    top plate that this unit keeps inside the MIM."""
    t = tech()
    lo = max(t.limit("cmim_minLW") * 1e6, t.rule("MIM.a"), t.rule("TM1.a"))
    return lo, t.limit("cmim_maxLW") * 1e6


@dataclass(frozen=True)
class MimUnit:
    """A w x l um cap_cmim (w along x, l along y), MIM corner at the origin."""
    w: float
    l: float
    name: str = "cmim_unit"

    def __post_init__(self):
        t = tech()
        for side in (self.w, self.l):
            dbu(side)  # off the 5 nm grid raises ValueError
        lo, hi = size_limits_um()
        if not (lo <= self.w <= hi and lo <= self.l <= hi):
            raise ValueError(f"cap_cmim {self.w} x {self.l} um: each side must lie in {lo}..{hi} um "
                             "(cmim_minLW/cmim_maxLW, MIM.a, TM1.a)")
        area = self.w * self.l
        if not t.rule("MIM.f") <= area <= t.rule("MIM.g"):  # MIM.f / MIM.g: area per MIM device
            raise ValueError(f"cap_cmim area {area:.3f} um2 outside MIM.f..MIM.g "
                             f"({t.rule('MIM.f')}..{t.rule('MIM.g')} um2)")
        c_f = self.capacitance_ff() * 1e-15
        if not t.limit("cmim_minC") <= c_f <= t.limit("cmim_maxC"):  # PCell cmim_minC / cmim_maxC
            raise ValueError(f"cap_cmim {c_f * 1e15:.2f} fF outside the PCell's cmim_minC..cmim_maxC")

    @classmethod
    def for_ff(cls, c_ff: float = UNIT_FF, name: str = "cmim_unit") -> "MimUnit":
        """The square unit whose side on the grid gives the capacitance nearest to c_ff."""
        m = cmim_model()
        a, p = m.area_ff_um2, m.perimeter_ff_um
        # a s^2 + 4 p s = c for a square (area and perimeter terms of cap_cmim)
        s = (-4 * p + math.sqrt(16 * p * p + 4 * a * c_ff)) / (2 * a)
        t = tech()
        sides = {t.snap(s, up=False), t.snap(s, up=True)}
        best = min(sides, key=lambda x: (abs(m.c_ff(x, x) - c_ff), x))
        return cls(best, best, name)

    def capacitance_ff(self, corner: str = CAP_CORNER) -> float:
        """Model capacitance in fF of the kit's cap_cmim at this w and l (a capacitor corner section)."""
        return cmim_model(corner).c_ff(self.w, self.l)

    def _vmim_box(self) -> Box:
        t = tech()
        # MIM.d: MIM encloses TopVia1/Vmim; via_enclosure('TopVia1') already keeps TV1.d for the top plate
        s = max(0.0, t.snap(t.rule("MIM.d") - via_enclosure("TopVia1")))
        return (s, s, round(self.w - s, 4), round(self.l - s, 4))

    def plate_boxes(self) -> dict[str, Box]:
        """Boxes (x1, y1, x2, y2 um) of the top plate 'PLUS' (TopMetal1), the bottom plate 'MINUS'
        (Metal5) and 'MIM', for a generator that connects to them."""
        t = tech()
        c = t.rule("MIM.c")  # Metal5 encloses MIM
        cuts = cut_boxes("TopVia1", *self._vmim_box())
        if not cuts:
            raise ValueError(f"cap_cmim {self.w} x {self.l} um holds no Vmim cut")
        d = t.rule("TV1.d")  # TopMetal1 encloses TopVia1 (and Vmim)
        top = [min(b[0] for b in cuts) - d, min(b[1] for b in cuts) - d,
               max(b[2] for b in cuts) + d, max(b[3] for b in cuts) + d]
        for lo_i, hi_i, side in ((0, 2, self.w), (1, 3, self.l)):
            need = t.rule("TM1.a") - (top[hi_i] - top[lo_i])  # TM1.a: TopMetal1 width
            if need > 0:
                top[lo_i] = max(0.0, t.snap(top[lo_i] - need / 2, up=False))
                top[hi_i] = t.snap(top[lo_i] + t.rule("TM1.a"))
                if top[hi_i] > side:  # slide back inside the MIM
                    top[hi_i], top[lo_i] = side, round(side - t.rule("TM1.a"), 4)
                if top[lo_i] < 0:
                    raise ValueError(f"cap_cmim side {side} um holds no {t.rule('TM1.a')} um TopMetal1 plate")
        return {"PLUS": tuple(round(v, 4) for v in top),
                "MINUS": (-c, -c, round(self.w + c, 4), round(self.l + c, 4)),
                "MIM": (0.0, 0.0, self.w, self.l)}

    def cell(self, layout: kdb.Layout) -> kdb.Cell:
        """The unit as a new cell of `layout`, PLUS labelled on TopMetal1 and MINUS on Metal5."""
        t = tech()
        boxes = self.plate_boxes()
        cell = layout.create_cell(self.name)
        rect(cell, "MIM", *boxes["MIM"])
        rect(cell, "Metal5", *boxes["MINUS"])
        rect(cell, "TopMetal1", *boxes["PLUS"])
        via_array(cell, "TopVia1", *self._vmim_box(), layer="Vmim")
        label_box(cell, "TopMetal1", "PLUS", boxes["PLUS"])
        # MINUS on the Metal5 ring outside the MIM, where the bottom plate is bare
        label(cell, "Metal5", "MINUS", t.snap(-t.rule("MIM.c") / 2, up=False), t.snap(self.l / 2, up=False))
        return cell

    def spice(self) -> str:
        """The unit's subcircuit (templates/cmim_unit.spice.j2), top plate first."""
        return spice.render("cmim_unit", name=self.name, w=spice.um(self.w), l=spice.um(self.l))
