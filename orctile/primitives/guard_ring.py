"""Guard ring primitive (architecture section 4.6): an HV NMOS in a ptap ring and an HV PMOS in an ntap ring, signed
off on its own. The rings are orctile.devices.guard_ring's, drawn round each row by orctile.devices.mos_row.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from orctile import spice
from orctile.devices.draw import dbu, new_layout
from orctile.devices.draw import round_um as _r
from orctile.devices.mos_row import MosRow, label_pins
from orctile.tech import tech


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
        lines = []
        for tag, row in self.rows.items():
            lines += row.spice_lines(prefix=f"XM{tag}")
        return spice.render("subckt", module=__name__, name=self.name, ports=self.ports, lines=lines)
