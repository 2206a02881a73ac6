"""opamp_miller: the integrator's two-stage Miller op-amp placed from the project's primitives and routed by
orctile.route.router (architecture sections 4, 5.4); the LVS reference is the hand-written cells/opamp_miller.spice.

Sizes are orctile.design.opamp's (docs/opamp.md; tests/test_opamp_layout.py holds them to it). Groups, each in its
own guard ring: the PMOS mirror M10:M5:M7 (1:2:10; PB, TAIL, OUT), the input pair M1/M2 (its ring and bulk on TAIL),
the NMOS load mirror M3/M4 turned upside down under the pair, the NMOS bias mirror M8/M9 (IBIAS, PB), the second
stage M6, the nulling resistor MZ (gate on VDD) and the Miller capacitor CC of cap_cmim units in a dummy ring (top
plate on CZ, bottom plate on OUT, dummies on VSS).

The two first-stage drains are joined to the load by the block itself, alike: the pair's drain straps (S, D1, D2
from its row down) face the load's (IN, OUT1, S up to its row), so D1 to IN and D2 to OUT1 each span one strap pitch
and the gap, on Metal3 at mirror-image places about the pair's axis, with one Via2 at each end. The inputs INP and
INN are the pair's two gate straps, of equal length and vias by construction. The router joins the rest.
Ports: INP INN OUT VDD VSS IBIAS.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from orctile.devices.draw import new_layout, rect
from orctile.devices.draw import round_um as _r
from orctile.devices.via import via_array
from orctile.primitives.cap_array import CapArray
from orctile.primitives.current_mirror import CurrentMirror
from orctile.primitives.diff_pair import DiffPair
from orctile.primitives.transistor import Transistor
from orctile.route.router import route_block
from orctile.tech import tech

PORTS = ["INP", "INN", "OUT", "VDD", "VSS", "IBIAS"]
GAP_UM = 6.0  # routing room between the groups' rings
LINK_OFFSET_UM = 2.0  # the drains' Metal3 links, this far either side of the pair's axis


@dataclass
class OpampMiller:
    """Each group's generator with the sizes of orctile.design.opamp."""

    sources: CurrentMirror = field(default_factory=lambda: CurrentMirror("pmos", 8.0, 0.5, (1, 2, 10), 1, True,
                                                                         "opm_sources"))
    pair: DiffPair = field(default_factory=lambda: DiffPair("pmos", 5.0, 1.0, 3, 1, True, "opm_pair"))
    load: CurrentMirror = field(default_factory=lambda: CurrentMirror("nmos", 5.5, 2.0, (1, 1), 1, True, "opm_load",
                                                                      ("OUT1", "IN")))
    bias: CurrentMirror = field(default_factory=lambda: CurrentMirror("nmos", 5.0, 2.0, (1, 1), 1, True, "opm_bias"))
    stage2: Transistor = field(default_factory=lambda: Transistor("nmos", 5.5, 2.0, 20, 1, True, "opm_m6"))
    nulling: Transistor = field(default_factory=lambda: Transistor("nmos", 3.0, 2.0, 1, 0, True, "opm_mz"))
    miller: CapArray = field(default_factory=lambda: CapArray({"CC": 19}, 100.0, "opm_cc"))
    name: str = "opamp_miller"

    @property
    def connections(self) -> dict[str, dict[str, str]]:
        """Each instance's ports -> the op-amp's nets, as the router sees them (D1's two ends and D2's pair-to-load
        link are drawn by the block)."""
        return {
            "xsources": {"IN": "PB", "OUT1": "TAIL", "OUT2": "OUT", "S": "VDD", "B": "VDD"},
            "xpair": {"G1": "INN", "G2": "INP", "D2": "D2", "S": "TAIL", "B": "TAIL"},
            "xload": {"S": "VSS", "B": "VSS"},
            "xbias": {"IN": "IBIAS", "OUT1": "PB", "S": "VSS", "B": "VSS"},
            "xm6": {"D": "OUT", "G": "D2", "S": "VSS", "B": "VSS"},
            "xmz": {"D": "D2", "G": "VDD", "S": "CZ", "B": "VSS"},
            "xcc": {"CC_TOP": "CZ", "CC_BOT": "OUT", "DUM": "VSS"},
        }

    def cell(self, layout: kdb.Layout | None = None) -> kdb.Cell:
        layout = layout or new_layout()
        top = layout.create_cell(self.name)
        t = tech()
        gens = {"xsources": self.sources, "xpair": self.pair, "xload": self.load, "xbias": self.bias,
                "xm6": self.stage2, "xmz": self.nulling, "xcc": self.miller}
        cells = {k: g.cell(layout) for k, g in gens.items()}
        layout.update()
        box = {k: c.dbbox() for k, c in cells.items()}
        # the column: sources, pair, load (upside down), second stage; the pair's axis at x = 0
        place: dict[str, kdb.DCplxTrans] = {}
        y = 0.0
        for k, flip in (("xsources", False), ("xpair", False), ("xload", True), ("xm6", False)):
            b = box[k]
            cx = (b.left + b.right) / 2
            if flip:  # mirror about x: the cell's top becomes its bottom
                place[k] = kdb.DCplxTrans(1, 0, True, t.snap(-cx), t.snap(y + b.bottom))
            else:
                place[k] = kdb.DCplxTrans(1, 0, False, t.snap(-cx), t.snap(y - b.top))
            y = _r(y - b.height() - GAP_UM)
        # right of the column: the bias mirror and the nulling MOS beside the load, the capacitor beside the top
        col_right = max(box[k].width() / 2 for k in ("xsources", "xpair", "xload", "xm6"))
        x = _r(col_right + GAP_UM)
        ly = place["xload"].disp.y
        # the bias mirror's origin on the load's lower edge (the load is mirrored, so that edge is ly - its box top)
        place["xbias"] = kdb.DCplxTrans(1, 0, False, t.snap(x - box["xbias"].left), t.snap(ly - box["xload"].top))
        bx = x + box["xbias"].width() + GAP_UM
        place["xmz"] = kdb.DCplxTrans(1, 0, False, t.snap(bx - box["xmz"].left),
                                      t.snap(place["xm6"].disp.y + box["xm6"].top - box["xmz"].top))
        cx0 = _r(max(bx + box["xmz"].width(), x + box["xbias"].width()) + GAP_UM)
        place["xcc"] = kdb.DCplxTrans(1, 0, False, t.snap(cx0 - box["xcc"].left), t.snap(-box["xcc"].top))
        insts = {k: top.insert(kdb.DCellInstArray(cells[k].cell_index(), place[k])) for k in gens}
        self.links = self._drain_links(top, insts)
        self.router = route_block(top, insts, self.connections, PORTS)
        self.routes = self.router.routes
        return top

    def _drain_links(self, top: kdb.Cell, insts: dict) -> dict[str, dict]:
        """Metal3 from the pair's D1 strap to the load's IN strap and from D2 to OUT1, at x = -+LINK_OFFSET_UM, one
        Via2 at each end; returns each link's length and vias (for the route report)."""
        t = tech()

        def placed_strap(key: str, gen, net: str) -> tuple:
            b = kdb.DBox(*gen.row.diff_straps[net]).transformed(insts[key].dcplx_trans)
            return (_r(b.left), _r(b.bottom), _r(b.right), _r(b.top))

        pair = {n: placed_strap("xpair", self.pair, n) for n in ("D1", "D2")}
        load = {n: placed_strap("xload", self.load, n) for n in ("IN", "OUT1")}
        out = {}
        for net, (a, b), x in (("D1", ("D1", "IN"), -LINK_OFFSET_UM), ("D2", ("D2", "OUT1"), LINK_OFFSET_UM)):
            pa, pb = pair[a], load[b]
            w = _r(pa[3] - pa[1])
            x1 = t.snap(x - w / 2, up=False)
            for strap in (pa, pb):  # the link's whole width lies on each strap
                if not (strap[0] <= x1 and _r(x1 + w) <= strap[2]):
                    raise ValueError(f"the {net} strap {strap} does not reach the link at x = {x} um")
            rect(top, "Metal3", x1, pb[1], _r(x1 + w), pa[3])
            for bx in (pa, pb):
                via_array(top, "Via2", x1, bx[1], _r(x1 + w), bx[3])
            out[net] = {"length_um": _r(((pa[1] + pa[3]) - (pb[1] + pb[3])) / 2), "vias": {"Via2": 2}}
        return out

    def report(self) -> str:
        """The drains' links (drawn by the block) and the router's report."""
        lines = ["| link | length_um | vias |", "|---|---|---|"]
        for net, r in self.links.items():
            lines.append(f"| {net} pair to load | {r['length_um']:.2f} | Via2 {r['vias']['Via2']} |")
        return "\n".join(lines) + "\n\n" + self.router.report()
