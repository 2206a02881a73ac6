"""Common-centroid differential pair (architecture section 4.3): two matched HV devices in one row.

Each side is made of units of two fingers sharing a drain between two sources, so every boundary between units is
the common source. The units of sides 1 and 2 are placed in one row about a common centroid by
orctile.primitives.placement (ABAB BABA for four units a side); dummy fingers at both row ends have their gates on
the bulk and their diffusions on the source. Source, drain and gate straps span the whole row
(orctile.devices.mos_row), so the two drains, and the two gates, have straps of equal length and equal via counts.
Ports: D1 D2 G1 G2 S B.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from orctile import spice
from orctile.devices.draw import new_layout
from orctile.devices.mos_row import MosRow, label_pins
from orctile.primitives.placement import check_centroids, common_centroid

PORTS = ["D1", "D2", "G1", "G2", "S", "B"]


@dataclass
class DiffPair:
    """kind 'pmos' or 'nmos'; w_finger_um, l_um; units_per_side units of two fingers (W per side =
    2 x units x w_finger); dummies fingers at each row end; a guard ring round the row unless guard_ring is false."""

    kind: str = "pmos"
    w_finger_um: float = 3.0
    l_um: float = 1.0
    units_per_side: int = 4
    dummies: int = 1
    guard_ring: bool = True
    name: str = "diff_pair"

    def __post_init__(self):
        if self.units_per_side < 1 or self.dummies < 0:
            raise ValueError("a pair needs at least one unit a side and no negative dummies")
        n = self.units_per_side
        self.placement = common_centroid({"1": n, "2": n}, 1, 2 * n)
        check_centroids(self.placement)
        gates, diffs = ["B"] * self.dummies, ["S"] * self.dummies
        for side in self.placement[0]:
            gates += [f"G{side}", f"G{side}"]
            diffs += ["S", f"D{side}"]
        gates += ["B"] * self.dummies
        diffs += ["S"] * (self.dummies + 1)
        self.row = MosRow(self.kind, self.w_finger_um, self.l_um, gates, diffs,
                          gate_order=["G1", "G2"] + (["B"] if self.dummies else []),
                          diff_order=["S", "D1", "D2"], bulk="B", guard_ring=self.guard_ring)

    @property
    def w_side_um(self) -> float:
        return round(2 * self.units_per_side * self.w_finger_um, 4)

    def cell(self, layout: kdb.Layout | None = None) -> kdb.Cell:
        layout = layout or new_layout()
        cell = layout.create_cell(self.name)
        label_pins(cell, self.row, self.row.draw(cell), PORTS)
        return cell

    def spice(self) -> str:
        return spice.render("subckt", module=__name__, name=self.name, ports=PORTS, lines=self.row.spice_lines())
