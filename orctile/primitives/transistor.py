"""One HV MOS device drawn as a row of fingers (orctile.devices.mos_row) with dummies at the row ends and a guard
ring: the op-amp's second stage and its nulling resistor, and any single device that wants a ring.

Diffusions alternate source and drain from the left, so an even finger count ends on a source; the dummies' gates
are on the bulk and their diffusions on the source. Ports: D G S B.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from orctile import spice
from orctile.devices.draw import new_layout
from orctile.devices.mos_row import MosRow, label_pins

PORTS = ["D", "G", "S", "B"]


@dataclass
class Transistor:
    """kind 'nmos' or 'pmos'; w_finger_um, l_um, fingers; dummies fingers at each row end; a guard ring unless
    guard_ring is false."""

    kind: str = "nmos"
    w_finger_um: float = 2.0
    l_um: float = 2.0
    fingers: int = 2
    dummies: int = 1
    guard_ring: bool = True
    name: str = "transistor"

    def __post_init__(self):
        if self.fingers < 1 or self.dummies < 0:
            raise ValueError("a transistor needs at least one finger and no negative dummies")
        diffs = ["S" if i % 2 == 0 else "D" for i in range(self.fingers + 1)]
        gates = ["B"] * self.dummies + ["G"] * self.fingers + ["B"] * self.dummies
        if diffs[-1] == "D" and self.dummies:
            raise ValueError("an odd finger count ends on a drain, which a dummy would short to the source: "
                             "use an even count with dummies")
        diffs = ["S"] * self.dummies + diffs + ["S"] * self.dummies  # dummies' outer diffusions on the source
        self.row = MosRow(self.kind, self.w_finger_um, self.l_um, gates, diffs,
                          gate_order=["G"] + (["B"] if self.dummies else []), diff_order=["S", "D"], bulk="B",
                          guard_ring=self.guard_ring)

    def cell(self, layout: kdb.Layout | None = None) -> kdb.Cell:
        layout = layout or new_layout()
        cell = layout.create_cell(self.name)
        label_pins(cell, self.row, self.row.draw(cell), PORTS)
        return cell

    def spice(self) -> str:
        return spice.render("subckt", module=__name__, name=self.name, ports=PORTS, lines=self.row.spice_lines())
