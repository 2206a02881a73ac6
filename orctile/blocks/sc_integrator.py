"""sc_integrator: the parasitic-compensated switched-capacitor integrator placed from the project's cells and routed
by orctile.route.router (architecture sections 5, 5.6); the LVS reference is the hand-written
cells/sc_integrator.spice (ports VDD VSS VREF IBIAS CLK VIN VOUT TRIM2 TRIM1 TRIM0, in that order).

Placement, with the capacitor array (the caller's; orctile.cli passes orctile.design.sizing.integrator_arrays) at the
origin:
- The op-amp (opamp_miller) at the array's left, turned so that its input pair faces the array's upper left corner,
  where the top-plate straps of C_I (the summing node SUM) and C_C (the non-inverting input INP) end side by side:
  the two inputs reach their capacitors alike, over the same distance.
- The switches grouped by phase, each group one orctile.primitives.switch_group in its own pair of guard rings:
  phi-bar-prime (XSV2SUM, XSFTSUM; on SUM; tgate_sum's size) below the top straps' right ends, phi-prime (XSMREF,
  XSV2REF; on INP and V2) its mirror image above them, C_F's phi reset (XSFTREF, tgate_sum's size) beside them; the
  bottom plates' phi (XSVIN, XSFBREF) and phi-bar (XSV1REF, XSFBOUT) groups under the array. The trim bits' static
  switches sit above the trim sub-array's top straps, each bit's plate joined to its switch by a Metal3 line that the
  block draws.
- The clock generator right of the array, so that no clock wire needs to cross the top-plate straps or pass the
  op-amp's inputs.
The router joins every net but the clocks (SUM and INP on Metal3 and Metal4 only), then the clocks with a halo round
the QUIET nets (SUM and INP by CLOCK_CLEARANCE_UM, the floating plates V2, CFT and T0 to T2 by PLATE_CLEARANCE_UM),
open only at each phase group's own gate lines. The block then measures SUM's and INP's routes (symmetry: the same
layers and via kinds, lengths within LENGTH_MATCH) and the clocks' distance from the quiet nets (clock_clearance),
and keeps any breach in Integrator.problems (not raised, so that a planted fault's copy builds);
tests/test_sc_integrator_layout.py holds the design to none.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from orctile.blocks.clockgen import ClockGen
from orctile.blocks.opamp_miller import OpampMiller
from orctile.devices.draw import label_box, new_layout, rect
from orctile.devices.draw import round_um as _r
from orctile.primitives.cap_array import CapArray
from orctile.primitives.switch_group import SwitchGroup
from orctile.primitives.trim_switch import TrimSwitch
from orctile.route.router import LAYERS, Router, RouteError, pins_of
from orctile.devices.via import via_rules
from orctile.tech import tech

PORTS = ["VDD", "VSS", "VREF", "IBIAS", "CLK", "VIN", "VOUT", "TRIM2", "TRIM1", "TRIM0"]
CLOCKS = ("PHI", "PHIB", "PHIP", "PHIPB", "PHIBAR", "PHIBARB", "PHIBARP", "PHIBARPB")
TRIM_PLATES = ("T0", "T1", "T2")  # each trim bit's top plate: drawn by the block, not routed
SENSITIVE = ("SUM", "INP")  # routed alike (symmetry)
SENSITIVE_LAYERS = ("Metal3", "Metal4")  # the only layers SUM and INP may take, the same for both
# the nets that float while a switch opens or closes, so that charge a clock edge couples onto them reaches the
# summing node: SUM and INP, C_S's and C_F's top plates, and the trim bits' plates (on V2 when the bit is 1; the
# extracted top of commit 615f589 coupled 1.7 fF of phi onto T2, which moved the output offset with the code by
# about 20 mV and broke the trim routine's affine reading at fast_cold). Clock wires keep CLOCK_CLEARANCE_UM from them.
# SUM and INP keep CLOCK_CLEARANCE_UM; the plates, which the switch groups and trim switches crowd, PLATE_CLEARANCE_UM.
QUIET = ("SUM", "INP", "V2", "CFT", "T0", "T1", "T2")
PLATE_CLEARANCE_UM = 1.0
CHECK_LABELS = ("CFT", "SUM", "INP", "T0", "T1", "T2")  # internal nets labelled for signoff/layout_rules.toml  # the op-amp's two inputs: the summing node and its mirror
GAP_UM = 8.0  # routing room between the parts
CLOCK_CLEARANCE_UM = 2.0  # no clock wire this close to SUM or INP on the same or a neighbouring routing layer


def clearance_um(net: str) -> float:
    """The least distance of a clock wire from a quiet net: SUM and INP CLOCK_CLEARANCE_UM, the plates
    PLATE_CLEARANCE_UM."""
    return CLOCK_CLEARANCE_UM if net in SENSITIVE else PLATE_CLEARANCE_UM
LENGTH_MATCH = 0.10  # SUM's and INP's routed lengths within 10 % of the longer
MAX_PASSES = 6  # the router's rip-up bound for this block
MAX_ACCESS = 400  # access points per pin: the router may reach the array's plate straps anywhere along them

# Each phase group's switches: (schematic name, A net, B net), bottom to top, and its phase and complement
GROUPS = {
    "xg_phibarp": ((("XSV2SUM", "V2", "SUM"), ("XSFTSUM", "CFT", "SUM")), "PHIBARP", "PHIBARPB"),
    "xg_phip": ((("XSMREF", "INP", "VREF"), ("XSV2REF", "V2", "VREF")), "PHIP", "PHIPB"),
    "xg_phi_top": ((("XSFTREF", "CFT", "VREF"),), "PHI", "PHIB"),
    "xg_phi_bot": ((("XSVIN", "VIN", "V1"), ("XSFBREF", "CFB", "VREF")), "PHI", "PHIB"),
    "xg_phibar": ((("XSV1REF", "V1", "VREF"), ("XSFBOUT", "CFB", "VOUT")), "PHIBAR", "PHIBARB"),
}
# groups of tgate_sum's switches (W_n, W_p, L_n, L_p, finger, um): the summing-side pair, a quarter of tgate, so that
# their channel charge keeps the second harmonic down (docs/integrator.md), and C_F's top-plate reset, whose channel
# charge reaches SUM with no twin on INP and follows VDD through the clocks' swing (docs/psrr.md); the others are
# tgate's
TGATE_SUM = (2.5, 5.0, 0.45, 0.40, 2.5)
SMALL = {"xg_phibarp": TGATE_SUM, "xg_phi_top": TGATE_SUM}


@dataclass
class Integrator:
    """The parts' generators. The capacitor array comes from the caller (orctile.cli passes orctile.design.sizing's
    integrator_arrays: imports run down only, and blocks lie under design)."""

    caps: CapArray
    opamp: OpampMiller = field(default_factory=OpampMiller)
    clock: ClockGen = field(default_factory=ClockGen)
    trim: TrimSwitch = field(default_factory=lambda: TrimSwitch(name="trim_switch"))
    name: str = "sc_integrator"

    def __post_init__(self):
        self.groups = {}
        for n, (sw, _, _) in GROUPS.items():
            if n in SMALL:  # tgate_sum's devices (cells/sc_integrator.spice)
                self.groups[n] = SwitchGroup(len(sw), *SMALL[n], name=f"{self.name}_sw{len(sw)}_{n[4:]}")
            else:  # tgate's devices, the switch group's defaults
                self.groups[n] = SwitchGroup(len(sw), name=f"{self.name}_sw{len(sw)}")

    @property
    def connections(self) -> dict[str, dict[str, str]]:
        """Each instance's ports -> the integrator's nets (cells/sc_integrator.spice)."""
        conn = {
            "xcap": {"CS_TOP": "V2", "CS_BOT": "V1", "CF_TOP": "CFT", "CF_BOT": "CFB", "CI_TOP": "SUM",
                     "CI_BOT": "VOUT", "CC_TOP": "INP", "CC_BOT": "VREF", "CSF_TOP": "V2", "CSF_BOT": "V1",
                     "CT0_TOP": "T0", "CT0_BOT": "V1", "CT1_TOP": "T1", "CT1_BOT": "V1", "CT2_TOP": "T2",
                     "CT2_BOT": "V1", "DUM": "VSS"},
            "xop": {"INP": "INP", "INN": "SUM", "OUT": "VOUT", "VDD": "VDD", "VSS": "VSS", "IBIAS": "IBIAS"},
            "xclk": {p: p for p in ("CLK",) + CLOCKS + ("VDD", "VSS")},
        }
        for name, (switches, c, cb) in GROUPS.items():
            m = {"C": c, "CB": cb, "VDD": "VDD", "VSS": "VSS"}
            for j, (_, a, b) in enumerate(switches):
                m[f"A{j}"], m[f"B{j}"] = a, b
            conn[name] = m
        for bit in range(3):
            conn[f"xt{bit}"] = {"COM": f"T{bit}", "ON": "V2", "OFF": "VREF", "G": f"TRIM{bit}", "VDD": "VDD",
                                "VSS": "VSS"}
        return conn

    def _placements(self, boxes: dict[str, kdb.DBox]) -> dict[str, kdb.DCplxTrans]:
        """Where each part goes (see the module note); boxes are the parts' own bounding boxes."""
        t = tech()
        cap = boxes["xcap"]
        main_right = self.caps_main_right
        place: dict[str, kdb.DCplxTrans] = {"xcap": kdb.DCplxTrans()}
        # the op-amp turned by 270 degrees: its top edge (the PMOS sources) faces the array, its pair's inputs run
        # vertically at the height of the array's top straps
        op = boxes["xop"]
        r = kdb.DCplxTrans(1, 270, False, 0, 0)
        ob = op.transformed(r)
        axis = self.strap_axis  # the middle of the C_I and C_C straps
        place["xop"] = kdb.DCplxTrans(1, 0, False, t.snap(cap.left - GAP_UM - ob.right), t.snap(axis)) * r
        # the top-side groups in the free corner: phi-bar-prime nearest the straps' right ends, phi-prime below it,
        # C_F's reset beside them; the trim switches above the trim sub-array's straps
        x0 = _r(main_right + GAP_UM)
        y_top = _r(cap.top - GAP_UM)
        g = boxes["xg_phibarp"]
        place["xg_phibarp"] = kdb.DCplxTrans(1, 0, False, t.snap(x0 - g.left), t.snap(y_top - g.top))
        g2 = boxes["xg_phip"]  # its mirror image about the straps: above them, INP's switch nearest
        place["xg_phip"] = kdb.DCplxTrans(1, 0, False, t.snap(x0 - g2.left), t.snap(cap.top + GAP_UM - g2.bottom))
        g3 = boxes["xg_phi_top"]
        x3 = _r(x0 + g.width() + GAP_UM)
        place["xg_phi_top"] = kdb.DCplxTrans(1, 0, False, t.snap(x3 - g3.left), t.snap(y_top - g3.top))
        tb = boxes["xt0"]
        y_trim = _r(self.trim_strap_top + GAP_UM)
        for bit in range(3):
            xt = _r(x0 + bit * (tb.width() + GAP_UM))
            yt = _r(y_trim + bit * (tb.height() + GAP_UM))  # a staircase: no wire between two passes a third's pins
            place[f"xt{bit}"] = kdb.DCplxTrans(1, 0, False, t.snap(xt - tb.left), t.snap(yt - tb.bottom))
        # the bottom-side groups under the main array
        y_bot = _r(cap.bottom - GAP_UM)
        xb = _r(cap.left + GAP_UM)
        for name in ("xg_phi_bot", "xg_phibar"):
            gb = boxes[name]
            place[name] = kdb.DCplxTrans(1, 0, False, t.snap(xb - gb.left), t.snap(y_bot - gb.top))
            xb = _r(xb + gb.width() + 2 * GAP_UM)
        # the clock generator right of the array
        cb = boxes["xclk"]
        place["xclk"] = kdb.DCplxTrans(1, 0, False, t.snap(cap.right + 2 * GAP_UM - cb.left),
                                       t.snap(axis - cb.top))
        return place

    def cell(self, layout: kdb.Layout | None = None) -> kdb.Cell:
        layout = layout or new_layout()
        top = layout.create_cell(self.name)
        cells = {"xcap": self.caps.cell(layout), "xop": self.opamp.cell(layout), "xclk": self.clock.cell(layout)}
        group_cells: dict[str, kdb.Cell] = {}
        for name, gen in self.groups.items():
            if gen.name not in group_cells:
                group_cells[gen.name] = gen.cell(layout)
            cells[name] = group_cells[gen.name]
        trim_cell = self.trim.cell(layout)
        for bit in range(3):
            cells[f"xt{bit}"] = trim_cell
        layout.update()
        # the array at the origin first: the placement follows its straps, read from its labels' metal
        insts = {"xcap": top.insert(kdb.DCellInstArray(cells["xcap"].cell_index(), kdb.DCplxTrans()))}
        straps = {p.name.split(".")[1]: p.box for p in
                  pins_of(top, insts["xcap"], {k: k for k in ("CI_TOP", "CC_TOP", "CS_TOP", "CT2_TOP")}, "xcap")}
        self.strap_axis = _r((straps["CI_TOP"][1] + straps["CC_TOP"][3]) / 2)
        self.caps_main_right = straps["CS_TOP"][2]
        self.trim_strap_top = straps["CT2_TOP"][3]
        boxes = {k: c.dbbox() for k, c in cells.items()}
        place = self._placements(boxes)
        insts.update({k: top.insert(kdb.DCellInstArray(cells[k].cell_index(), place[k])) for k in cells
                      if k != "xcap"})
        pins = [p for name, inst in insts.items() for p in pins_of(top, inst, self.connections[name], name)]
        self.links = self._trim_links(top, pins)  # each bit's plate to its switch, drawn here
        routed = [p for p in pins if p.net not in TRIM_PLATES]
        # every net but the clocks first; then the clocks, kept from the QUIET nets by a halo (clearance_um) that is
        # drawn for the second pass only
        options = {"max_passes": MAX_PASSES, "max_access": MAX_ACCESS, "through_pins": True}
        self.router = Router(top, [p for p in routed if p.net not in CLOCKS], **options,
                             net_layers={n: SENSITIVE_LAYERS for n in SENSITIVE})
        self.router.route()
        # each phase group's gate lines (C, CB) and the router's reach round them, two pitches: a clock wire there is
        # its own group's approach to its own switches, which the halo leaves open and the check leaves out
        r = 2 * Router.pitch_um()
        self.gate_zones = [((_r(p.box[0] - r), _r(p.box[1] - r), _r(p.box[2] + r), _r(p.box[3] + r)), {p.net})
                           for p in routed if p.name.split(".")[0] in GROUPS and p.net in CLOCKS]
        halo = self._halo(top, routed)
        clocks = Router(top, [p for p in routed if p.net in CLOCKS], **options)
        clocks.route()
        top.layout().delete_cell(halo.cell_index())
        self.router.routes.update(clocks.routes)
        self.routes = self.router.routes
        for port in PORTS:  # each port labelled on one pin of its net, in the top cell
            pin = next((p for p in pins if p.net == port), None)
            if pin is None:
                raise RouteError(f"port {port} is on no instance's pin")
            label_box(top, pin.layer, port, pin.box)
        # the capacitor groups' top-plate nets, labelled for the layout check's centroids (not ports: signoff's lvs
        # takes them as net names)
        for p in pins:
            if p.name.startswith("xcap.") and p.net in CHECK_LABELS:
                label_box(top, p.layer, p.net, p.box)
        # the block's own layout rules, kept (not raised) so that a planted fault's copy still builds and reaches
        # the check that must catch it; tests/test_sc_integrator_layout.py holds the design to them
        self.problems: list[str] = []
        quiet = {n: list(self.routes[n].shapes) if n in self.routes else [] for n in QUIET}
        for net, layer, box in self.link_shapes:
            quiet[net].append((layer, box))
        try:
            self.symmetry = symmetry(self.routes)
        except ValueError as e:
            self.symmetry = None
            self.problems.append(str(e))
        try:
            self.clearance = clock_clearance(self.routes, inside=self.gate_zones, quiet=quiet)
        except ValueError as e:
            self.clearance = None
            self.problems.append(str(e))
        layout.update()
        return top

    def _trim_links(self, top: kdb.Cell, pins: list) -> dict[str, dict]:
        """Each trim bit's top plate strap (CT0_TOP ... CT2_TOP) joined to its switch's COM, which lies straight above
        it: a Metal3 line down from COM's left end, one Via2 on COM and one on the strap. Returns each link's
        length and vias (for the route report)."""
        t = tech()
        v2 = via_rules("Via2")
        w = t.snap(v2.size_um + 2 * v2.enclosure_um)
        out = {}
        self.link_shapes: list[tuple[str, str, tuple]] = []
        for net in TRIM_PLATES:
            com = next(p for p in pins if p.net == net and p.name.endswith(".COM"))
            strap = next(p for p in pins if p.net == net and p.name.startswith("xcap."))
            x1 = com.box[0]  # at COM's left end, which leaves ON's right end (under COM) to the router
            if not (strap.box[0] <= x1 and _r(x1 + w) <= strap.box[2]):
                raise ValueError(f"{net}: the strap {strap.box} does not reach under its switch at x = {x1} um")
            rect(top, "Metal3", x1, strap.box[1], _r(x1 + w), com.box[3])
            self.link_shapes.append((net, "Metal3", (x1, strap.box[1], _r(x1 + w), com.box[3])))
            for b in (com.box, strap.box):
                cy = t.snap((b[1] + b[3]) / 2 - v2.size_um / 2, up=False)
                cx = _r(x1 + v2.enclosure_um)
                rect(top, "Via2", cx, cy, _r(cx + v2.size_um), _r(cy + v2.size_um))
            out[net] = {"length_um": _r(com.box[3] - strap.box[1]), "vias": {"Via2": 2}}
        return out

    def _halo(self, top: kdb.Cell, pins: list) -> kdb.Cell:
        """A child cell of boxes on the routing layers round the QUIET nets' routes, links and pins, CLOCK_CLEARANCE_UM
        out, on the same layer and the ones next to it, but for the phase groups' own gate lines and a router's reach
        round them: obstacles of no net, which the clock pass must keep off."""
        layout = top.layout()
        halo = layout.create_cell(f"{self.name}_halo")
        shapes = [(n, layer, box) for n in QUIET if n in self.router.routes
                  for layer, box in self.router.routes[n].shapes]
        # the pins too, but for the phase groups' joins, which stand beside their own gate lines by the group's design
        shapes += [(p.net, p.layer, p.box) for p in pins if p.net in QUIET and p.name.split(".")[0] not in GROUPS]
        shapes += self.link_shapes
        names = ["Metal1", *LAYERS]
        groups = kdb.Region([kdb.Box(*(round(v / layout.dbu) for v in b)) for b, _ in self.gate_zones])
        for net, layer, (x1, y1, x2, y2) in shapes:
            if layer not in names:
                continue
            k = names.index(layer)
            c = clearance_um(net)
            grown = kdb.Region(kdb.Box(*(round(v / layout.dbu) for v in (x1 - c, y1 - c, x2 + c, y2 + c))))
            for near in names[max(k - 1, 1):k + 2]:
                halo.shapes(layout.layer(*tech().layer(near))).insert(grown - groups)
        top.insert(kdb.CellInstArray(halo.cell_index(), kdb.Trans()))
        layout.update()
        return halo

    def report(self) -> str:
        """The router's report, then SUM against INP, the clock wires' clearance from the quiet nets, and any of the
        block's layout rules that the layout breaks."""
        lines = [self.router.report(), "", "| node | length_um | vias | layers |", "|---|---|---|---|"]
        for net in SENSITIVE:
            r = self.routes.get(net)
            vias = ", ".join(f"{k} {v}" for k, v in sorted(r.vias.items())) or "0"
            lines.append(f"| {net} | {r.length_um:.2f} | {vias} | {', '.join(sorted(r.layers))} |")
        lines.append("")
        if self.symmetry is not None:
            lines.append(f"Length difference {100 * self.symmetry['mismatch']:.1f} % of the longer (bound "
                         f"{100 * LENGTH_MATCH:.0f} %), the same layers and vias.")
        if self.clearance is not None:
            lines.append(f"Nearest clock wire to a quiet net ({', '.join(QUIET)}) on the same or a neighbouring "
                         f"layer: {self.clearance['distance_um']:.2f} um ({self.clearance['pair']}; bounds "
                         f"{CLOCK_CLEARANCE_UM:g} um for SUM and INP, {PLATE_CLEARANCE_UM:g} um for the plates).")
        lines += [f"Broken: {p}" for p in self.problems]
        return "\n".join(lines)


def symmetry(routes: dict) -> dict:
    """SUM's and INP's routes side by side: length, vias and layers of each, and the length difference as a fraction
    of the longer. Raises ValueError when they differ in layers or via kinds, or in length by more than
    LENGTH_MATCH, or when either is missing."""
    out: dict = {}
    for net in SENSITIVE:
        if net not in routes:
            raise ValueError(f"net {net} has no route")
        r = routes[net]
        out[net] = {"length_um": r.length_um, "vias": dict(r.vias), "layers": sorted(r.layers)}
    a, b = (out[n] for n in SENSITIVE)
    longer = max(a["length_um"], b["length_um"])
    out["mismatch"] = abs(a["length_um"] - b["length_um"]) / longer if longer > 0 else 0.0
    if a["layers"] != b["layers"] or sorted(a["vias"]) != sorted(b["vias"]):
        raise ValueError(f"SUM and INP are routed on different layers or vias: {a} against {b}")
    if out["mismatch"] > LENGTH_MATCH:
        raise ValueError(f"SUM ({a['length_um']:.2f} um) and INP ({b['length_um']:.2f} um) differ by "
                         f"{100 * out['mismatch']:.1f} %, over {100 * LENGTH_MATCH:.0f} %")
    return out


def clock_clearance(routes: dict, bound: float = CLOCK_CLEARANCE_UM, inside: list | None = None,
                    quiet: dict | None = None) -> dict:
    """The least distance between a clock net's routed shape and a shape of a quiet net (`quiet`, {net: [(layer,
    box)]}; by default SUM's and INP's routes) on the same routing layer or the next one up or down (a crossing is
    distance 0), leaving out a clock shape that reaches into the box of an entry of `inside`, (box, clock nets),
    whose nets hold that clock (a phase group's own gate line and the router's approach to it, which the halo leaves
    open; outside such boxes the halo kept the clock's nodes away).
    Raises ValueError when it is under `bound` (for the plates, under PLATE_CLEARANCE_UM when `bound` is the
    default)."""
    index = {layer: k for k, layer in enumerate(LAYERS)}
    boxes = list(inside or [])
    if quiet is None:
        quiet = {n: routes[n].shapes for n in SENSITIVE}

    def touches(b, g) -> bool:
        return b[0] <= g[2] and g[0] <= b[2] and b[1] <= g[3] and g[1] <= b[3]

    best = (float("inf"), "")
    for s, shapes in quiet.items():
        for ls, bs in shapes:
            if ls not in index:
                continue
            for c in CLOCKS:
                if c not in routes:
                    continue
                for lc, bc in routes[c].shapes:
                    if lc not in index or abs(index[lc] - index[ls]) > 1:
                        continue
                    if any(c in own and touches(bc, g) for g, own in boxes):
                        continue
                    dx = max(bc[0] - bs[2], bs[0] - bc[2], 0.0)
                    dy = max(bc[1] - bs[3], bs[1] - bc[3], 0.0)
                    d = (dx * dx + dy * dy) ** 0.5
                    if d < best[0]:
                        best = (d, f"{c} on {lc} by {s} on {ls}")
                    limit = bound if bound != CLOCK_CLEARANCE_UM else clearance_um(s)
                    if d < limit:
                        raise ValueError(f"clock wire {c} on {lc} by {s} on {ls} at {d:.2f} um, under {limit:g} um")
    return {"distance_um": best[0], "pair": best[1] or "no clock wire near"}
