"""CMOS transmission gate: an HV NMOS (gate C, bulk VSS) and an HV PMOS (gate CB, bulk VDD) in parallel
between A and B (architecture section 4.5).

The NMOS sits at the left with its substrate tie and gate pad on its left; the PMOS is its mirror image at the
right, in its own n-well, with its n-well tie and gate pad on its right. Both use the same finger width so that
their source straps (A) and drain straps (B) line up and join straight across the gap on Metal1.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from orctile import spice
from orctile.devices.draw import dbu, label_box, new_layout, rect
from orctile.devices.draw import round_um as _r
from orctile.devices.mos import Mos
from orctile.tech import tech


@dataclass
class Tgate:
    """W_n, W_p (total, um), L_n, L_p (um); finger_um sets the fingers of both devices."""

    w_n_um: float = 10.0
    w_p_um: float = 20.0
    l_n_um: float = 0.45
    l_p_um: float = 0.40
    finger_um: float = 2.5
    name: str = "tgate"

    def __post_init__(self):
        for what, w in (("W_n", self.w_n_um), ("W_p", self.w_p_um)):
            n = w / self.finger_um
            if n < 1 or abs(n - round(n)) > 1e-6:
                raise ValueError(f"{what} = {w:g} um is not a whole number of {self.finger_um:g} um fingers")
        self.nmos = Mos("nmos", self.w_n_um, self.l_n_um, round(self.w_n_um / self.finger_um), f"{self.name}_mn")
        self.pmos = Mos("pmos", self.w_p_um, self.l_p_um, round(self.w_p_um / self.finger_um), f"{self.name}_mp")

    def draw(self, cell: kdb.Cell) -> dict[str, tuple[float, float, float, float]]:
        """Draw both devices as subcells of `cell` and join them; returns Metal1 pin boxes in um."""
        t = tech()
        layout = cell.layout()
        mn, mp = layout.create_cell(self.nmos.name), layout.create_cell(self.pmos.name)
        pn, pp = self.nmos.draw(mn), self.pmos.draw(mp)
        xa_n = _r(mn.dbbox_per_layer(layout.layer(*t.layer("Activ"))).right)
        # Activ gap: NW.d1 (n-well to N+Activ in ThickGateOx) plus NW.c1 (n-well round P+Activ in ThickGateOx)
        gap = _r(t.rule("NW.d1") + t.rule("NW.c1"))
        xa_p = _r(mp.dbbox_per_layer(layout.layer(*t.layer("Activ"))).right)
        dx = _r(xa_n + gap + xa_p)  # PMOS mirrored about x = 0, then shifted: its Activ spans [dx - xa_p, dx]
        cell.insert(kdb.CellInstArray(mn.cell_index(), kdb.Trans()))
        cell.insert(kdb.CellInstArray(mp.cell_index(), kdb.Trans(kdb.Trans.M90, dbu(dx), 0)))
        pp = {k: (_r(dx - x2), y1, _r(dx - x1), y2) for k, (x1, y1, x2, y2) in pp.items()}
        a = (pn["S"][0], pn["S"][1], pp["S"][2], pn["S"][3])
        b = (pn["D"][0], pn["D"][1], pp["D"][2], pn["D"][3])
        if (pn["S"][1], pn["S"][3]) != (pp["S"][1], pp["S"][3]) or (pn["D"][1], pn["D"][3]) != (pp["D"][1], pp["D"][3]):
            raise ValueError("NMOS and PMOS straps do not line up; use the same finger width")
        rect(cell, "Metal1", *a)
        rect(cell, "Metal1", *b)
        # one ThickGateOx over both devices, so that the gap holds no TGO.e (space) violation
        tgo = layout.layer(*t.layer("ThickGateOx"))
        left, right = mn.dbbox_per_layer(tgo), mp.dbbox_per_layer(tgo)
        rect(cell, "ThickGateOx", left.left, left.bottom, _r(dx - right.left), left.top)
        return {"A": a, "B": b, "C": pn["G"], "CB": pp["G"], "VSS": pn["B"], "VDD": pp["B"]}

    def cell(self, layout: kdb.Layout | None = None) -> kdb.Cell:
        """A standalone cell with ports A B C CB VDD VSS labelled on Metal1."""
        layout = layout or new_layout()
        cell = layout.create_cell(self.name)
        for port, box in self.draw(cell).items():
            label_box(cell, "Metal1", port, box)
        return cell

    def spice(self) -> str:
        return spice.render("tgate", name=self.name, w_n=spice.um(self.w_n_um), l_n=spice.um(self.l_n_um),
                            nf_n=self.nmos.nf, w_p=spice.um(self.w_p_um), l_p=spice.um(self.l_p_um),
                            nf_p=self.pmos.nf)
