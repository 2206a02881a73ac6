"""Static SPDT switch of one trim bit (architecture section 5.3): an HV NMOS from COM to ON (gate G, bulk VSS) and an
HV PMOS from COM to OFF (gate G, bulk VDD). G = VDD joins COM to ON, G = 0 joins COM to OFF; no inverter.

Each device is a one-finger row drawn by orctile.devices.mos_row in its guard ring (NMOS in a ptap ring at the
left, PMOS in an ntap ring at the right, NW.b1 apart, as the guard_ring primitive places them). Both rows keep
their straps at the same heights (gate strap G above, COM nearest below, ON or OFF below it), so COM and G join
straight across the gap on Metal2. Ports: COM ON OFF G on the Metal2 straps, VDD and VSS on the rings' Metal1.
By default both devices are the smallest the kit allows: its minimum length, and its minimum width or one contact
with its enclosure across the finger (Cnt.a + 2 Cnt.c), whichever is wider.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from orctile import spice
from orctile.devices.draw import dbu, new_layout, rect
from orctile.devices.draw import round_um as _r
from orctile.devices.mos_row import MosRow, label_pins
from orctile.tech import tech


def min_width_um(kind: str) -> float:
    """The narrowest finger that the kit allows and that holds a contact: max(minW, Cnt.a + 2 Cnt.c)."""
    t = tech()
    return t.snap(max(t.limit(f"{kind}HV_minW") * 1e6, t.rule("Cnt.a") + 2 * t.rule("Cnt.c")))


@dataclass
class TrimSwitch:
    """W and L of the NMOS (COM-ON) and the PMOS (COM-OFF) in um, one finger each; None takes the kit's minimum."""

    w_n_um: float | None = None
    w_p_um: float | None = None
    l_n_um: float | None = None
    l_p_um: float | None = None
    name: str = "trim_switch"

    def __post_init__(self):
        t = tech()
        if self.w_n_um is None:
            self.w_n_um = min_width_um("nmos")
        if self.w_p_um is None:
            self.w_p_um = min_width_um("pmos")
        if self.l_n_um is None:
            self.l_n_um = t.snap(t.limit("nmosHV_minL") * 1e6)
        if self.l_p_um is None:
            self.l_p_um = t.snap(t.limit("pmosHV_minL") * 1e6)
        self.rows = {"n": MosRow("nmos", self.w_n_um, self.l_n_um, ["G"], ["COM", "ON"], ["G"], ["COM", "ON"],
                                 bulk="VSS", guard_ring=True),
                     "p": MosRow("pmos", self.w_p_um, self.l_p_um, ["G"], ["COM", "OFF"], ["G"], ["COM", "OFF"],
                                 bulk="VDD", guard_ring=True)}

    @property
    def ports(self) -> list[str]:
        return ["COM", "ON", "OFF", "G", "VDD", "VSS"]

    def cell(self, layout: kdb.Layout | None = None) -> kdb.Cell:
        """The NMOS row at the left, the PMOS row NW.b1 to its right; COM and G joined on Metal2; ports labelled."""
        t = tech()
        layout = layout or new_layout()
        cell = layout.create_cell(self.name)
        x, placed = 0.0, {}
        for tag, row in self.rows.items():
            sub = layout.create_cell(f"{self.name}_{tag}")
            pins = row.draw(sub)
            box = sub.dbbox()
            dx = t.snap(x - box.left)
            cell.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(dbu(dx), 0)))
            placed[tag] = {k: (_r(a + dx), b, _r(c + dx), d) for k, (a, b, c, d) in pins.items()}
            x = _r(dx + box.right + t.rule("NW.b1"))  # NW.b1: p-well between n-wells of different nets
        n, p = placed["n"], placed["p"]
        for net in ("COM", "G"):
            if (n[net][1], n[net][3]) != (p[net][1], p[net][3]):
                raise ValueError(f"the {net} straps of the two rows do not line up; use the same finger width")
            rect(cell, "Metal2", n[net][2], n[net][1], p[net][0], n[net][3])
        label_pins(cell, self.rows["n"], n, ["COM", "ON", "G", "VSS"])
        label_pins(cell, self.rows["p"], p, ["OFF", "VDD"])
        layout.update()  # sorts the new instances before any recursive shape query (as orctile.primitives.logic)
        return cell

    def spice(self) -> str:
        lines = self.rows["n"].spice_lines("XMN") + self.rows["p"].spice_lines("XMP")
        return spice.render("subckt", module=__name__, name=self.name, ports=self.ports, lines=lines)
