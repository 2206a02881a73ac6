"""Common-centroid array of identical cap_cmim units with a ring of dummies (architecture section 4.2).

Placement: the units of each named group are spread over a grid by an algorithm (common_centroid): cells are
paired by point symmetry about the array's centre, a group's odd unit takes the centre cell or shares a
symmetric pair with another odd unit, and the pairs, taken ring by ring from the centre outwards, are dealt to
the groups in proportion to their counts. A complete ring of dummy units (both plates on the fixed node DUM)
surrounds the grid; cells the groups leave free are dummies too.

Wiring: each unit has a channel on its left. Its top plate (TopMetal1) leaves the MIM in a tab and comes down
through TopVia1, Metal5 and Via4 to a Metal4 stub; its bottom plate (Metal5) comes down through Via4 at its left
margin to a second Metal4 stub. Each stub runs left to its net's vertical Metal3 trunk in the channel, and each
trunk runs down to its net's Metal2 bus under the array, where the ports are labelled. No wire lies over or
under a unit's plate except that unit's own, so no group's wire crosses another group's plate. Every channel
has the same track for the same net, so all units see the same surroundings.

The top plate is the high-impedance side (the integrator's summing-node side) and the bottom plate, which
carries the Metal5 parasitic, the driven side. Ports: <GROUP>_TOP, <GROUP>_BOT for each group, and DUM.
Every number is a rule of "SG13G2 Open Source Layout Rules" read through orctile.tech.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from orctile import spice
from orctile.devices.draw import dbu, label_box, new_layout, rect
from orctile.devices.draw import round_um as _r
from orctile.devices.mim import MimUnit
from orctile.devices.via import via_array, via_rules
from orctile.primitives.placement import (DUMMY, check_centroids, check_counts, choose_grid, common_centroid,
                                          with_dummy_ring)
from orctile.tech import tech


# ---------------------------------------------------------------------------------------------------- geometry

def metal_space(width: float, run: float) -> float:
    """Least space in um between two lines of Metal2 to Metal5 that face each other over `run` um, the wider of
    them `width` um wide: Mn.f above Mn.f_w over a run above Mn.f_cr, else Mn.e above Mn.e_w over a run above
    Mn.e_cr, else Mn.b."""
    t = tech()
    for rule in ("Mn.f", "Mn.e"):
        if width > t.rule(f"{rule}_w") and run > t.rule(f"{rule}_cr"):
            return t.rule(rule)
    return t.rule("Mn.b")


@dataclass
class _Slot:
    """One unit's slot: a channel on the left, then the unit; lengths in um from the slot's lower left corner.

    The channel holds `tracks` vertical trunk positions: the bottom-plate nets of the unit on its left, then
    DUM, then the top-plate nets of the unit on its right (track_of gives the order)."""
    unit: MimUnit
    tracks: int
    wire: float = field(init=False)
    pitch: float = field(init=False)

    def __post_init__(self):
        t = tech()
        v = via_rules("Via3")  # Via2, Via3 and Via4 share the Vn rules
        # a wire holds one via cut with its largest enclosure (Vn.a + 2 x Vn.c1/Mn.c1), at least Mn.a wide
        self.wire = t.snap(max(t.rule("Mn.a"), v.size_um + 2 * v.enclosure_um))
        self.pitch = _r(self.wire + t.rule("Mn.b"))  # Mn.b: Metal(n) space below the wide-metal width
        b = self.unit.plate_boxes()
        self.c = t.rule("MIM.c")  # Metal5 plate beyond the MIM
        plus = b["PLUS"]
        half = _r(self.wire / 2)
        self.y_top = t.snap((plus[1] + plus[3]) / 2, up=False)  # top-plate stub, MIM coordinates
        # bottom-plate stub lower, so that it never lines up with the next unit's top stub across the channel
        self.y_bot = t.snap(max(-self.c + half, self.y_top - self.wire - t.rule("Mn.b") - self.wire), up=False)
        tv = via_rules("TopVia1")
        self.pad = t.snap(max(t.rule("TM1.a"), tv.size_um + 2 * t.rule("TV1.d")))  # TopMetal1 pad and tab
        self.island = _r(tv.size_um + 2 * t.rule("TV1.c"))  # Metal5 under the TopVia1 cut
        # channel from the slot's left edge: Mn.b, the trunks, Mn.b, the Metal5 island, its space to the plate
        self.trunk0 = t.rule("Mn.b")
        self.tracks_end = _r(self.trunk0 + (self.tracks - 1) * self.pitch + self.wire)
        self.x_island = t.snap(self.tracks_end + t.rule("Mn.b"))  # island's left edge
        self.channel = t.snap(self.x_island + self.island + metal_space(self.island, self.island))
        self.x_mim = _r(self.channel + self.c)
        self.width = _r(self.channel + self.unit.w + 2 * self.c)
        # rows: Metal5 plates at the space of lines as wide as the plates over a run of the plate's width (Mn.b,
        # Mn.e or Mn.f); TopMetal1 (plate and pad) TM1.b apart; MIMs MIM.b apart
        tm_lo = min(plus[1], self.y_top - self.pad / 2)
        tm_hi = max(plus[3], self.y_top + self.pad / 2)
        plate_w, plate_l = self.unit.w + 2 * self.c, self.unit.l + 2 * self.c
        self.height = t.snap(max(plate_l + metal_space(min(plate_w, plate_l), plate_w),
                                 tm_hi - tm_lo + t.rule("TM1.b"), self.unit.l + t.rule("MIM.b")))
        self.y_mim = t.snap((self.height - self.unit.l) / 2, up=False)
        x_pad = _r(self.x_island + self.island / 2 - self.pad / 2)
        # TM1.b to the left neighbour's top plate, MIM.e to its MIM (the neighbour's plate ends at x = 0)
        if x_pad + self.c < max(t.rule("TM1.b"), t.rule("MIM.e")):
            raise ValueError("channel too narrow for the TopMetal1 pad")

    def trunk_x(self, k: int) -> float:
        return _r(self.trunk0 + k * self.pitch)

    def draw(self, cell: kdb.Cell, unit_cell: kdb.Cell, x0: float, y0: float,
             top_track: int, bot_track: int) -> tuple[float, float]:
        """Place the unit at slot (x0, y0): its top stub to top_track of this slot's channel, its bottom stub to
        bot_track of the next slot's channel. Returns the stubs' centre heights (top, bottom); trunks and buses
        are the caller's."""
        t = tech()
        xm, ym = _r(x0 + self.x_mim), _r(y0 + self.y_mim)
        cell.insert(kdb.CellInstArray(unit_cell.cell_index(), kdb.Trans(dbu(xm), dbu(ym))))
        plus = self.unit.plate_boxes()["PLUS"]
        half, hp = _r(self.wire / 2), _r(self.pad / 2)
        yt, yb = _r(ym + self.y_top), _r(ym + self.y_bot)
        # top plate: TopMetal1 tab and pad, TopVia1 onto a Metal5 island, Via4 down to Metal4, stub left
        xi = _r(x0 + self.x_island)
        xc = _r(xi + self.island / 2)
        pad = (_r(xc - hp), _r(yt - hp), _r(xc + hp), _r(yt + hp))
        rect(cell, "TopMetal1", pad[0], pad[1], _r(xm + plus[0] + self.pad), pad[3])
        via_array(cell, "TopVia1", *pad)
        isl = (xi, _r(yt - self.island / 2), _r(xi + self.island), _r(yt + self.island / 2))
        rect(cell, "Metal5", *isl)
        via_array(cell, "Via4", *isl)
        rect(cell, "Metal4", *isl)
        xt = _r(x0 + self.trunk_x(top_track))
        rect(cell, "Metal4", xt, _r(yt - half), _r(isl[0] + self.wire), _r(yt + half))
        via_array(cell, "Via3", xt, _r(yt - half), _r(xt + self.wire), _r(yt + half))
        # bottom plate: Via4 in the plate's right margin, Metal4 stub right into the next channel
        xv = t.snap(xm + self.unit.w + self.c / 2 - half, up=False)
        via_array(cell, "Via4", xv, _r(yb - half), _r(xv + self.wire), _r(yb + half))
        xb = _r(x0 + self.width + self.trunk_x(bot_track))
        rect(cell, "Metal4", xv, _r(yb - half), _r(xb + self.wire), _r(yb + half))
        via_array(cell, "Via3", xb, _r(yb - half), _r(xb + self.wire), _r(yb + half))
        return yt, yb


@dataclass
class CapArray:
    """Unit array: groups (name -> unit count, in port order) of unit_ff cap_cmim units, common-centroid, in a
    dummy ring. grid (rows, cols) of the inner array, or None to choose it (choose_grid)."""

    groups: dict[str, int]
    unit_ff: float = 100.0
    name: str = "cap_array"
    grid: tuple[int, int] | None = None

    def __post_init__(self):
        check_counts(self.groups)
        self.unit = MimUnit.for_ff(self.unit_ff, f"{self.name}_unit")
        self.slot = _Slot(self.unit, 2 * len(self.groups) + 1)
        if self.grid is None:
            self.grid = choose_grid(self.groups, self.slot.width / self.slot.height)
        self.placement = with_dummy_ring(common_centroid(self.groups, *self.grid))
        check_centroids(self.placement)

    def track_of(self, net: str) -> int:
        """Track in every channel: bottom-plate nets (from the unit on the left), DUM, top-plate nets (from the
        unit on the right), so the fixed node lies between the driven and the high-impedance side."""
        order = [f"{g}_BOT" for g in self.groups] + [DUMMY] + [f"{g}_TOP" for g in self.groups]
        return order.index(net)

    @property
    def ports(self) -> list[str]:
        return [p for g in self.groups for p in (f"{g}_TOP", f"{g}_BOT")] + [DUMMY]

    def _nets_of(self, name: str) -> tuple[str, str]:
        return (DUMMY, DUMMY) if name == DUMMY else (f"{name}_TOP", f"{name}_BOT")

    def draw(self, cell: kdb.Cell) -> dict[str, tuple[float, float, float, float]]:
        """Draw the array into `cell` (the first column's channel at x = 0, the first row at y = 0); bottom-plate
        buses and DUM's below the array, top-plate buses above. Returns each port's Metal2 bus box."""
        s = self.slot
        t = tech()
        layout = cell.layout()
        unit_cell = layout.cell(self.unit.name) or self.unit.cell(layout)
        rows, cols = len(self.placement), len(self.placement[0])
        half = _r(s.wire / 2)
        # stub heights per (channel, net): a unit's top stub is in its own column's channel, its bottom stub
        # in the next one's (channel `cols` lies right of the last column)
        reach: dict[tuple[int, str], list[float]] = {}
        for r, row in enumerate(self.placement):
            for c, name in enumerate(row):
                top, bot = self._nets_of(name)
                yt, yb = s.draw(cell, unit_cell, _r(c * s.width), _r(r * s.height),
                                self.track_of(top), self.track_of(bot))
                reach.setdefault((c, top), []).append(yt)
                reach.setdefault((c + 1, bot), []).append(yb)
        width = _r(cols * s.width + s.tracks_end + t.rule("Mn.b"))
        gap = t.rule("Mn.b")
        y_top_row = _r(rows * s.height)
        below = [DUMMY] + [f"{g}_BOT" for g in self.groups]  # DUM nearest the array
        above = [f"{g}_TOP" for g in self.groups]
        bus_y = {n: _r(-gap - s.wire - k * s.pitch) for k, n in enumerate(below)}  # lower edges
        bus_y.update({n: _r(y_top_row + gap + k * s.pitch) for k, n in enumerate(above)})
        buses = {}
        for n, y in bus_y.items():
            buses[n] = (0.0, y, width, _r(y + s.wire))
            rect(cell, "Metal2", *buses[n])
        for (c, n), ys in sorted(reach.items()):
            x = _r(c * s.width + s.trunk_x(self.track_of(n)))
            y = bus_y[n]
            lo, hi = (_r(min(ys) - half), _r(y + s.wire)) if n in above else (y, _r(max(ys) + half))
            rect(cell, "Metal3", x, lo, _r(x + s.wire), hi)
            via_array(cell, "Via2", x, y, _r(x + s.wire), _r(y + s.wire))
        return buses

    def cell(self, layout: kdb.Layout | None = None) -> kdb.Cell:
        """A standalone cell with every port labelled on its Metal2 bus, at the bus's left end."""
        layout = layout or new_layout()
        cell = layout.create_cell(self.name)
        for port, box in self.draw(cell).items():
            label_box(cell, "Metal2", port, (box[0], box[1], _r(box[0] + 2 * (box[3] - box[1])), box[3]))
        return cell

    def units(self) -> dict[str, int]:
        """Drawn units per group name, DUMMY included, counted from the placement."""
        out: dict[str, int] = {}
        for row in self.placement:
            for name in row:
                out[name] = out.get(name, 0) + 1
        return out

    def devices(self, dummy: str = f"X{DUMMY}") -> list[str]:
        """SPICE lines of the subcircuit: one cap_cmim line per group with m units (top plate first), and one
        for the dummies, whose plates are both on DUM."""
        n = self.units()
        size = f"w={spice.um(self.unit.w)} l={spice.um(self.unit.l)}"
        out = [f"XC{g} {g}_TOP {g}_BOT cap_cmim {size} m={n[g]}" for g in self.groups]
        return out + [f"{dummy} {DUMMY} {DUMMY} cap_cmim {size} m={n[DUMMY]}"]

    def spice(self) -> str:
        return spice.render("subckt", module=__name__, name=self.name, ports=self.ports, lines=self.devices())


@dataclass
class CapArrayPair:
    """Two CapArrays side by side in one cell, sharing the dummy node: the integrator's unit array and its trim
    sub-array (architecture section 5.3). Ports: the main array's, then the trim array's, then DUM."""

    main: CapArray
    trim: CapArray
    name: str = "cap_array"

    def __post_init__(self):
        clash = set(self.main.groups) & set(self.trim.groups)
        if clash:
            raise ValueError(f"groups {sorted(clash)} are in both arrays")

    @property
    def ports(self) -> list[str]:
        return [p for p in self.main.ports + self.trim.ports if p != DUMMY] + [DUMMY]

    def cell(self, layout: kdb.Layout | None = None) -> kdb.Cell:
        layout = layout or new_layout()
        cell = layout.create_cell(self.name)
        a = layout.create_cell(self.main.name)
        b = layout.create_cell(self.trim.name)
        bus_a = self.main.draw(a)
        bus_b = self.trim.draw(b)
        t = tech()
        # the trim array to the right, one unit channel clear of the main array's last plate; buses aligned
        dx = t.snap(bus_a[DUMMY][2] + self.main.slot.channel)
        cell.insert(kdb.CellInstArray(a.cell_index(), kdb.Trans()))
        cell.insert(kdb.CellInstArray(b.cell_index(), kdb.Trans(dbu(dx), 0)))
        d = bus_a[DUMMY]
        rect(cell, "Metal2", d[2] - self.main.slot.wire, d[1], dx + self.main.slot.wire, d[3])  # join DUM
        boxes = dict(bus_a)
        boxes.update({k: (_r(x1 + dx), y1, _r(x2 + dx), y2) for k, (x1, y1, x2, y2) in bus_b.items() if k != DUMMY})
        for port in self.ports:
            x1, y1, x2, y2 = boxes[port]
            label_box(cell, "Metal2", port, (x1, y1, _r(x1 + 2 * (y2 - y1)), y2))
        return cell

    def spice(self) -> str:
        lines = self.main.devices(f"X{DUMMY}1") + self.trim.devices(f"X{DUMMY}2")
        return spice.render("subckt", module=__name__, name=self.name, ports=self.ports, lines=lines)
