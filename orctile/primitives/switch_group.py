"""A group of CMOS transmission gates on one clock phase, in one pair of guard rings (architecture sections 4.5, 4.6,
5.6): the integrator's switches grouped by phase.

Every switch is an HV NMOS (gate C, bulk VSS) and an HV PMOS (gate CB, bulk VDD) in parallel between its A and B,
as orctile.primitives.tgate's. The group's NMOS are stacked in a column, switch 0 at the bottom, inside one ptap ring;
its PMOS are their mirror image in a column to the right, inside one ntap ring (NW.b1 apart, as the guard_ring
primitive places them). The devices have no tie of their own (orctile.devices.mos with tie false): the rings are
their bodies, so a group without its ring leaves its gates unringed, which the layout check catches. The gate pads
of a column join on a Metal1 line at their outer side (C at the left, CB at the right); each switch's source straps
(A) and drain straps (B) lie at the same heights in both columns and join straight across the rings on Metal2 as
tall as the straps, with one Via1 on each strap's inner end (V1.c1 at the ends, V1.c above and below). Ports: A0 B0 A1 B1 ... on those Metal2 joins, C and CB on the gate lines,
VSS and VDD on the rings' Metal1. Every number is a rule of "SG13G2 Open Source Layout Rules" read through
orctile.tech.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from orctile import spice
from orctile.devices.draw import dbu, label_box, layer_index, new_layout, rect
from orctile.devices.draw import round_um as _r
from orctile.devices.guard_ring import GuardRing
from orctile.devices.mos import Mos
from orctile.devices.via import via_rules
from orctile.tech import tech

Box = tuple[float, float, float, float]
# the layers whose shapes in two stacked devices must keep their space, with the rule that sets it
STACK_SPACES = (("Activ", "Act.b"), ("GatPoly", "Gat.b"), ("Metal1", "M1.b"), ("Cont", "Cnt.b"))


@dataclass
class SwitchGroup:
    """n switches of one phase, each W_n, W_p (total, um), L_n, L_p (um) in fingers of finger_um (the tgate's
    sizes by default)."""

    n: int = 2
    w_n_um: float = 10.0
    w_p_um: float = 20.0
    l_n_um: float = 0.45
    l_p_um: float = 0.40
    finger_um: float = 2.5
    name: str = "switch_group"

    def __post_init__(self):
        if not isinstance(self.n, int) or self.n < 1:
            raise ValueError(f"a switch group holds at least one switch, not {self.n!r}")
        for what, w in (("W_n", self.w_n_um), ("W_p", self.w_p_um)):
            k = w / self.finger_um
            if k < 1 or abs(k - round(k)) > 1e-6:
                raise ValueError(f"{what} = {w:g} um is not a whole number of {self.finger_um:g} um fingers")
        self.nmos = Mos("nmos", self.w_n_um, self.l_n_um, round(self.w_n_um / self.finger_um), f"{self.name}_mn",
                        tie=False)
        self.pmos = Mos("pmos", self.w_p_um, self.l_p_um, round(self.w_p_um / self.finger_um), f"{self.name}_mp",
                        tie=False)

    @property
    def ports(self) -> list[str]:
        return [p for j in range(self.n) for p in (f"A{j}", f"B{j}")] + ["C", "CB", "VDD", "VSS"]

    def _pitch(self, cells: list[kdb.Cell]) -> float:
        """Vertical pitch of the stack: each layer's height in a device plus that layer's space."""
        t = tech()
        pitch = 0.0
        for c in cells:
            for layer, rule in STACK_SPACES:
                b = c.dbbox_per_layer(layer_index(c.layout(), layer))
                if not b.empty():
                    pitch = max(pitch, b.height() + t.rule(rule))
        return t.snap(pitch)

    def _column(self, cell: kdb.Cell, dev: Mos, dev_cell: kdb.Cell, pins: dict[str, Box], pitch: float,
                mirror: bool) -> dict[str, Box]:
        """The n devices stacked in `cell` (mirrored about x = 0 for the PMOS), their gate line, one ThickGateOx
        (and for the PMOS one pSD) over the column, and the ring. Returns S{j}, D{j}, G and B boxes."""
        t = tech()
        sx = -1 if mirror else 1

        def moved(b: Box, j: int) -> Box:
            x1, x2 = sorted((sx * b[0], sx * b[2]))
            return (_r(x1), _r(b[1] + j * pitch), _r(x2), _r(b[3] + j * pitch))

        out: dict[str, Box] = {}
        for j in range(self.n):
            trans = kdb.Trans(kdb.Trans.M90 if mirror else kdb.Trans.R0, 0, dbu(_r(j * pitch)))
            cell.insert(kdb.CellInstArray(dev_cell.cell_index(), trans))
            out[f"S{j}"], out[f"D{j}"] = moved(pins["S"], j), moved(pins["D"], j)
        # the gate line: Metal1 on the pads' outer side, wide enough to hold a Via1 for the router
        v1 = via_rules("Via1")
        w = t.snap(max(t.rule("M1.a"), v1.size_um + 2 * v1.enclosure_um))
        pads = [moved(pins["G"], j) for j in range(self.n)]
        y1 = pads[0][1]
        y2 = max(pads[-1][3], _r(y1 + 2 * w))
        g = (_r(pads[0][0] - w), y1, pads[0][0], y2) if not mirror else (pads[0][2], y1, _r(pads[0][2] + w), y2)
        rect(cell, "Metal1", *g)
        out["G"] = g
        # one ThickGateOx over the column (TGO.c round every Activ), one pSD over a PMOS column (pSD.i1)
        xa = _r(dev_cell.dbbox_per_layer(layer_index(cell.layout(), "Activ")).width())
        top = _r((self.n - 1) * pitch + dev.finger_um)
        xs = sorted((0.0, sx * xa))
        c = t.rule("TGO.c")
        rect(cell, "ThickGateOx", _r(xs[0] - c), -c, _r(xs[1] + c), _r(top + c))
        if dev.kind == "pmos":
            s = t.rule("pSD.i1")
            rect(cell, "pSD", _r(xs[0] - s), -s, _r(xs[1] + s), _r(top + s))
        # the ring round everything drawn on Activ, GatPoly and Metal1, as orctile.devices.mos_row draws it
        layout = cell.layout()
        drawn = kdb.Region()
        for layer, grow in (("Activ", t.rule("TGO.c") + t.rule("TGO.b")), ("GatPoly", t.rule("Gat.d")),
                            ("Metal1", t.rule("M1.b"))):
            drawn += kdb.Region(cell.begin_shapes_rec(layer_index(layout, layer))).sized(round(grow / layout.dbu))
        box = drawn.bbox()
        inner = tuple(t.snap(v * layout.dbu, up=(i >= 2)) for i, v in
                      enumerate((box.left, box.bottom, box.right, box.top)))
        ring = GuardRing("ptap" if dev.kind == "nmos" else "ntap", inner)
        body = ring.draw(cell)
        if mirror:  # the ring's right side, so that the bulk pin lies on the outer side like the gate line
            out["B"] = (inner[2], inner[1], _r(inner[2] + ring.width), inner[3])
        else:
            out["B"] = body["B"]
        return out

    def cell(self, layout: kdb.Layout | None = None) -> kdb.Cell:
        """The NMOS column and ring at the left, the PMOS column and ring NW.b1 to its right, the joins, labels."""
        t = tech()
        layout = layout or new_layout()
        cell = layout.create_cell(self.name)
        mn, mp = layout.create_cell(self.nmos.name), layout.create_cell(self.pmos.name)
        pn, pp = self.nmos.draw(mn), self.pmos.draw(mp)
        if (pn["S"][1], pn["S"][3], pn["D"][1], pn["D"][3]) != (pp["S"][1], pp["S"][3], pp["D"][1], pp["D"][3]):
            raise ValueError("NMOS and PMOS straps do not line up; use the same finger width")
        v1 = via_rules("Via1")
        land = t.snap(max(t.rule("Mn.a"), v1.size_um + 2 * v1.enclosure_um))
        # the stack's pitch, and room for the Metal2 joins (a landing tall each, centred on the straps): Mn.b
        m1 = mn.dbbox_per_layer(layer_index(layout, "Metal1"))
        pitch = max(self._pitch([mn, mp]), t.snap(m1.height() + land + t.rule("Mn.b")))
        cols = {}
        x = 0.0
        for tag, dev, dc, pins, mirror in (("n", self.nmos, mn, pn, False), ("p", self.pmos, mp, pp, True)):
            sub = layout.create_cell(f"{self.name}_{tag}")
            got = self._column(sub, dev, dc, pins, pitch, mirror)
            layout.update()
            box = sub.dbbox()
            dx = t.snap(x - box.left)
            cell.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(dbu(dx), 0)))
            cols[tag] = {k: (_r(a + dx), b, _r(c + dx), d) for k, (a, b, c, d) in got.items()}
            x = _r(dx + box.right + t.rule("NW.b1"))  # NW.b1: p-well between n-wells of different nets
        # A and B of each switch: Metal2 from the NMOS strap's right end to the PMOS strap's left end, one Via1 cut at
        # each end
        n, p = cols["n"], cols["p"]
        for j in range(self.n):
            for strap, port in (("S", "A"), ("D", "B")):
                a, b = n[f"{strap}{j}"], p[f"{strap}{j}"]
                y1, y2 = a[1], a[3]  # the strap's own height: a taller landing would leave a notch (M1.b)
                xl, xr = _r(a[2] - land), _r(b[0] + land)
                cy = t.snap((y1 + y2) / 2 - v1.size_um / 2, up=False)
                for lx in (xl, b[0]):
                    rect(cell, "Metal1", lx, y1, _r(lx + land), y2)  # a short strap (one finger) grows to hold it
                    cx = t.snap(lx + (land - v1.size_um) / 2, up=False)
                    rect(cell, "Via1", cx, cy, _r(cx + v1.size_um), _r(cy + v1.size_um))
                join = (xl, y1, xr, y2)
                rect(cell, "Metal2", *join)
                label_box(cell, "Metal2", f"{port}{j}", join)
        label_box(cell, "Metal1", "C", n["G"])
        label_box(cell, "Metal1", "CB", p["G"])
        label_box(cell, "Metal1", "VSS", n["B"])
        label_box(cell, "Metal1", "VDD", p["B"])
        layout.update()  # sorts the new instances before any recursive shape query (as orctile.primitives.logic)
        return cell

    def spice(self) -> str:
        lines = []
        for j in range(self.n):
            for tag, dev, g, bulk in (("N", self.nmos, "C", "VSS"), ("P", self.pmos, "CB", "VDD")):
                lines.append(f"XM{tag}{j} B{j} {g} A{j} {bulk} {dev.model} w={spice.um(dev.w_um)} "
                             f"l={spice.um(dev.l_um)} ng={dev.nf} m=1")
        return spice.render("subckt", module=__name__, name=self.name, ports=self.ports, lines=lines)
