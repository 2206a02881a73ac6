"""Interdigitated current mirror (architecture section 4.4): a diode-connected reference and outputs of 1:N.

Each device is made of units of two fingers sharing a drain between two sources. The units of the reference IN
and of the outputs OUT1, OUT2, ... (counts from `ratios`) are placed in one row about a common centroid by
orctile.primitives.placement; dummy fingers at both row ends have their gates on the bulk and their diffusions on
the source. The gate strap and IN's drain strap are joined (the diode). Ports: IN OUT1 .. OUTk S B.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from orctile import spice
from orctile.devices.draw import new_layout
from orctile.devices.mos_row import MosRow, label_pins
from orctile.primitives.placement import check_centroids, common_centroid


@dataclass
class CurrentMirror:
    """kind 'nmos' or 'pmos'; w_finger_um, l_um; ratios: units of two fingers of the reference, then of each
    output; dummies fingers at each row end; a guard ring round the row unless guard_ring is false."""

    kind: str = "nmos"
    w_finger_um: float = 2.0
    l_um: float = 2.0
    ratios: tuple[int, ...] = (1, 4)
    dummies: int = 1
    guard_ring: bool = True
    name: str = "current_mirror"
    drain_order: tuple[str, ...] | None = None  # drain straps below the row, nearest first (default IN, OUT1, ...)

    def __post_init__(self):
        if len(self.ratios) < 2 or any(not isinstance(n, int) or n < 1 for n in self.ratios) or self.dummies < 0:
            raise ValueError(f"ratios {self.ratios} need a reference and at least one output, each of whole units")
        self.outputs = [f"OUT{k}" for k in range(1, len(self.ratios))]
        counts = dict(zip(["IN"] + self.outputs, self.ratios))
        self.placement = common_centroid(counts, 1, sum(self.ratios))
        check_centroids(self.placement)
        gates, diffs = ["B"] * self.dummies, ["S"] * self.dummies
        for unit in self.placement[0]:
            gates += ["IN", "IN"]
            diffs += ["S", unit]
        gates += ["B"] * self.dummies
        diffs += ["S"] * (self.dummies + 1)
        self.row = MosRow(self.kind, self.w_finger_um, self.l_um, gates, diffs,
                          gate_order=["IN"] + (["B"] if self.dummies else []),
                          diff_order=["S"] + list(self.drain_order or ["IN"] + self.outputs), bulk="B",
                          guard_ring=self.guard_ring)

    @property
    def ports(self) -> list[str]:
        return ["IN"] + self.outputs + ["S", "B"]

    def cell(self, layout: kdb.Layout | None = None) -> kdb.Cell:
        layout = layout or new_layout()
        cell = layout.create_cell(self.name)
        label_pins(cell, self.row, self.row.draw(cell), self.ports)
        return cell

    def spice(self) -> str:
        return spice.render("subckt", module=__name__, name=self.name, ports=self.ports,
                            lines=self.row.spice_lines())
