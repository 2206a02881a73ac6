"""ota_stage1: the op-amp's first stage, placed by code and routed by orctile.route.router (architecture 4.8, 5.4).

The sizes and nets of opamp_miller's first stage (docs/opamp.md): IBIAS (a current into the block) is taken by the
NMOS diode M8, whose mirror M9 draws the same current from the PMOS diode M10 (PB); PB biases the PMOS tail M5
(1:2), which feeds the PMOS pair M1 (INN, drain D1) and M2 (INP, drain OUT1) with its bulk on the tail; the pair
loads into the NMOS mirror M3 (diode, D1) and M4 (OUT1). OUT1 falls as INP rises (the op-amp's second stage
inverts it again). Each group is a primitive in its own guard ring: from the top, the PMOS mirror (M10, M5), the
pair (its ring on TAIL), the NMOS load mirror, and the NMOS bias mirror beside it; the router joins them and the
ports are labelled on their pins. The LVS reference is the hand-written cells/ota_stage1.spice.
Ports: INP INN OUT1 IBIAS VDD VSS.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from orctile.devices.draw import dbu, new_layout
from orctile.devices.draw import round_um as _r
from orctile.primitives.current_mirror import CurrentMirror
from orctile.primitives.diff_pair import DiffPair
from orctile.route.router import route_block
from orctile.tech import tech

PORTS = ["INP", "INN", "OUT1", "IBIAS", "VDD", "VSS"]
GAP_UM = 6.0  # routing room between the blocks' rings


@dataclass
class OtaStage1:
    """The sizes of each group as the primitives take them (see the module note)."""

    # sizes of orctile.design.opamp (tests/test_ota_stage1.py holds them to it)
    pair: DiffPair = field(default_factory=lambda: DiffPair("pmos", 5.0, 1.0, 3, 1, True, "ota1_pair"))
    load: CurrentMirror = field(default_factory=lambda: CurrentMirror("nmos", 5.5, 2.0, (1, 1), 1, True,
                                                                      "ota1_load"))
    tail: CurrentMirror = field(default_factory=lambda: CurrentMirror("pmos", 8.0, 0.5, (1, 2), 1, True,
                                                                      "ota1_tail"))
    bias: CurrentMirror = field(default_factory=lambda: CurrentMirror("nmos", 5.0, 2.0, (1, 1), 1, True,
                                                                      "ota1_bias"))
    name: str = "ota_stage1"

    # each instance's ports -> nets of the stage
    @property
    def connections(self) -> dict[str, dict[str, str]]:
        return {
            "xpair": {"G1": "INN", "G2": "INP", "D1": "D1", "D2": "OUT1", "S": "TAIL", "B": "TAIL"},
            "xload": {"IN": "D1", "OUT1": "OUT1", "S": "VSS", "B": "VSS"},
            "xtail": {"IN": "PB", "OUT1": "TAIL", "S": "VDD", "B": "VDD"},
            "xbias": {"IN": "IBIAS", "OUT1": "PB", "S": "VSS", "B": "VSS"},
        }

    def cell(self, layout: kdb.Layout | None = None) -> kdb.Cell:
        layout = layout or new_layout()
        top = layout.create_cell(self.name)
        t = tech()
        cells = {k: gen.cell(layout) for k, gen in (("xtail", self.tail), ("xpair", self.pair),
                                                    ("xload", self.load), ("xbias", self.bias))}
        boxes = {k: c.dbbox() for k, c in cells.items()}
        # a column from the top: tail, pair, load; the bias mirror right of the load; left edges aligned
        place = {}
        y = 0.0
        for k in ("xtail", "xpair", "xload"):
            b = boxes[k]
            place[k] = (t.snap(-b.left), t.snap(y - b.top))
            y = _r(y - b.height() - GAP_UM)
        b, lb = boxes["xbias"], boxes["xload"]
        place["xbias"] = (t.snap(lb.width() + GAP_UM - b.left), t.snap(place["xload"][1] + lb.top - b.top))
        insts = {}
        for k, (dx, dy) in place.items():
            insts[k] = top.insert(kdb.CellInstArray(cells[k].cell_index(), kdb.Trans(dbu(dx), dbu(dy))))
        self.router = route_block(top, insts, self.connections, PORTS)
        self.routes = self.router.routes
        return top
