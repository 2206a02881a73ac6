"""A row of thick-oxide MOS fingers on one Activ, for matched devices (diff_pair, current_mirror).

Each finger's gate and each diffusion column carries a named net. Gates leave the row upwards: a contact on the
finger's poly head, a Metal1 stub up to the gate net's Metal2 strap above the row, Via1. Diffusions leave
downwards: a Metal1 column over the contacts down to the diffusion net's Metal2 strap below the row, Via1. Every
strap spans the whole row, so straps of matched nets have the same length and as many vias per finger. A net that
is both a gate and a diffusion net (a diode) has its two straps joined by Metal3 at the row's right end. The bulk
is a guard ring round the row (orctile.devices.guard_ring) or a tie strip at its left; fingers whose gate is
the bulk net (dummies) reach it through their strap. Every number is a rule of "SG13G2 Open Source Layout Rules"
read through orctile.tech; the device limits are the PCell library's, checked by orctile.devices.mos.Mos.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from orctile.devices.draw import cut_positions, label_box, rect
from orctile.devices.draw import round_um as _r
from orctile.devices.guard_ring import GuardRing
from orctile.devices.mos import Mos
from orctile.devices.tap import tap
from orctile.devices.via import via_array, via_rules
from orctile.tech import tech

Box = tuple[float, float, float, float]


@dataclass
class MosRow:
    """kind 'nmos' or 'pmos'; w_um finger width, l_um length; gates[i] the gate net of finger i (left to right),
    diffusions[j] the net of diffusion column j (len(gates) + 1); gate_order and diff_order the Metal2 straps
    above and below the row, nearest first; bulk the body net, on a guard ring when guard_ring is true."""

    kind: str
    w_um: float
    l_um: float
    gates: list[str]
    diffusions: list[str]
    gate_order: list[str]
    diff_order: list[str]
    bulk: str = "B"
    guard_ring: bool = True
    pins: dict[str, Box] = field(default_factory=dict, init=False)

    def __post_init__(self):
        Mos(self.kind, self.w_um, self.l_um, 1)  # the kit's width and length limits, the grid
        if len(self.diffusions) != len(self.gates) + 1 or not self.gates:
            raise ValueError(f"{len(self.gates)} fingers need {len(self.gates) + 1} diffusion nets, "
                             f"not {len(self.diffusions)}")
        if not self.guard_ring and self.bulk not in self.gate_order:
            self.gate_order = self.gate_order + [self.bulk]  # the strap that joins the two tie strips
        for what, nets, order in (("gate", self.gates, self.gate_order), ("diffusion", self.diffusions,
                                                                          self.diff_order)):
            missing = set(nets) - set(order)
            if missing or len(set(order)) != len(order):
                raise ValueError(f"{what} strap order {order} must name each of {sorted(set(nets))} once")

    @property
    def model(self) -> str:
        return f"sg13_hv_{self.kind}"

    def devices(self) -> list[tuple[str, str, str, int]]:
        """(drain, gate, source, fingers) per device: fingers with the same gate and the same two diffusion nets
        are one device; the source is the net listed first in diff_order (the nearer strap)."""
        out: dict[tuple[str, str, str], int] = {}
        rank = {n: k for k, n in enumerate(self.diff_order)}
        for i, g in enumerate(self.gates):
            a, b = self.diffusions[i], self.diffusions[i + 1]
            s, d = sorted((a, b), key=lambda n: rank[n])
            out[(d, g, s)] = out.get((d, g, s), 0) + 1
        return [(d, g, s, n) for (d, g, s), n in out.items()]

    def spice_lines(self, prefix: str = "XM") -> list[str]:
        """One SPICE line per device: W is the finger width times its fingers, ng its fingers."""
        from orctile import spice

        lines = []
        for k, (d, g, s, n) in enumerate(self.devices(), start=1):
            lines.append(f"{prefix}{k} {d} {g} {s} {self.bulk} {self.model} w={spice.um(self.w_um * n)} "
                         f"l={spice.um(self.l_um)} ng={n} m=1")
        return lines

    def draw(self, cell: kdb.Cell) -> dict[str, Box]:
        """Draw the row into `cell` (first diffusion's lower left corner at the origin). Returns each net's Metal2
        strap box and the bulk's Metal1 box (ring or tie)."""
        t = tech()
        cnt, cc, cd, ce, cf = (t.rule(r) for r in ("Cnt.a", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f"))
        gc, m1c1 = t.rule("Gat.c"), t.rule("M1.c1")
        wf, L, nf = self.w_um, self.l_um, len(self.gates)
        v1 = via_rules("Via1")
        strap = t.snap(max(t.rule("Mn.a"), v1.size_um + 2 * v1.enclosure_um))  # Metal2 strap holds a Via1
        pitch = _r(strap + t.rule("Mn.b"))
        land = strap  # square Metal1 landing under each Via1
        end = _r(cc + cnt + cf)  # outer diffusion: Cnt.c + contact + Cnt.f
        inner = _r(2 * cf + cnt)  # shared diffusion between two gates: Cnt.f + contact + Cnt.f
        gates = [_r(end + i * (L + inner)) for i in range(nf)]
        xa = _r(2 * end + nf * L + (nf - 1) * inner)
        rect(cell, "Activ", 0, 0, xa, wf)
        cols = [cc] + [_r(g + L + cf) for g in gates]
        ys = cut_positions(0, wf, cnt, t.rule("Cnt.b"), cc)
        if not ys:
            raise ValueError(f"finger width {wf} um holds no contact")
        # gate heads: contact Cnt.e above Activ, poly enclosing it by Cnt.d
        gy = _r(wf + ce)
        head = _r(gy + cnt + cd)
        top0 = _r(gy + cnt + m1c1 + t.rule("Mn.b"))  # lower edge of the nearest gate strap
        bot0 = _r(-t.rule("Mn.b") - strap)  # lower edge of the nearest diffusion strap
        y_gate = {n: _r(top0 + k * pitch) for k, n in enumerate(self.gate_order)}
        y_diff = {n: _r(bot0 - k * pitch) for k, n in enumerate(self.diff_order)}
        half = _r((land - cnt) / 2)
        xs_used = []
        for i, x in enumerate(gates):
            rect(cell, "GatPoly", x, -gc, x + L, head)
            hw = max(L, _r(cnt + 2 * cd))
            if hw > L:  # a head wider than the finger for short gates
                hx = t.snap(x + L / 2 - hw / 2, up=False)
                rect(cell, "GatPoly", hx, _r(wf + t.rule("Gat.d")), _r(hx + hw), head)
            cx = t.snap(x + L / 2 - cnt / 2, up=False)
            rect(cell, "Cont", cx, gy, _r(cx + cnt), _r(gy + cnt))
            yv = y_gate[self.gates[i]]
            rect(cell, "Metal1", cx, _r(gy - m1c1), _r(cx + cnt), _r(yv + land))
            rect(cell, "Metal1", _r(cx - half), yv, _r(cx + cnt + half), _r(yv + land))
            via_array(cell, "Via1", _r(cx - half), yv, _r(cx + cnt + half), _r(yv + land))
            xs_used += [_r(cx - half), _r(cx + cnt + half)]
        for j, x in enumerate(cols):
            for y in ys:
                rect(cell, "Cont", x, y, _r(x + cnt), _r(y + cnt))
            yv = y_diff[self.diffusions[j]]
            rect(cell, "Metal1", x, yv, _r(x + cnt), _r(ys[-1] + cnt + m1c1))
            rect(cell, "Metal1", _r(x - half), yv, _r(x + cnt + half), _r(yv + land))
            via_array(cell, "Via1", _r(x - half), yv, _r(x + cnt + half), _r(yv + land))
            xs_used += [_r(x - half), _r(x + cnt + half)]
        x_lo, x_hi = min(xs_used), max(xs_used)
        # thick oxide over the row (TGO.c); pSD and n-well for a PMOS (pSD.i1, NW.c1)
        g = t.rule("TGO.c")
        rect(cell, "ThickGateOx", -g, -g, _r(xa + g), _r(wf + g))
        if self.kind == "pmos":
            s = t.rule("pSD.i1")
            rect(cell, "pSD", -s, -s, _r(xa + s), _r(wf + s))
        # diodes: a net on both sides joined by Metal3 right of the straps
        joined = [n for n in self.gate_order if n in self.diff_order]
        v2 = via_rules("Via2")
        if v2.size_um + 2 * v2.enclosure_um > strap + 1e-9:
            raise ValueError("the Metal3 join is narrower than its Via2")
        x_join = _r(x_hi + t.rule("Mn.b"))
        ends = {n: x_hi for n in list(y_gate) + list(y_diff)}
        for k, n in enumerate(joined):
            xj = _r(x_join + k * pitch)
            ends[n] = _r(xj + strap)
            rect(cell, "Metal3", xj, y_diff[n], _r(xj + strap), _r(y_gate[n] + strap))
            for y in (y_diff[n], y_gate[n]):
                via_array(cell, "Via2", xj, y, _r(xj + strap), _r(y + strap))
        # the body: a guard ring round everything drawn on Activ, GatPoly and Metal1, or a tie strip at the left
        drawn = kdb.Region()
        for layer, grow in (("Activ", t.rule("TGO.c") + t.rule("TGO.b")), ("GatPoly", t.rule("Gat.d")),
                            ("Metal1", t.rule("M1.b"))):
            li = cell.layout().layer(*t.layer(layer))
            drawn += kdb.Region(cell.begin_shapes_rec(li)).sized(round(grow / cell.layout().dbu))
        box = drawn.bbox()
        dbu = cell.layout().dbu
        inner_box = tuple(t.snap(v * dbu, up=(i >= 2)) for i, v in
                          enumerate((box.left, box.bottom, box.right, box.top)))
        tie_at = []  # x of each tie strip's left edge (or of the ring's left side), where the bulk strap lands
        if self.guard_ring:
            ring = GuardRing("ptap" if self.kind == "nmos" else "ntap", inner_box)
            body = ring.draw(cell)
            tie_at.append(_r(body["inner"][0] - ring.width))
        else:
            # a tie strip at each end, so no diffusion lies far from a tie (LU.a), joined by the bulk strap
            tie_w = _r(cnt + 2 * cc)
            y1, y2 = min(y_diff.values()), _r(max(y_gate.values()) + strap)
            kind = "ptap" if self.kind == "nmos" else "ntap"
            tie_at = [_r(inner_box[0] - tie_w), inner_box[2]]
            body = {"B": [tap(cell, kind, x1, y1, _r(x1 + tie_w), y2)["B"] for x1 in tie_at][0]}
            if self.kind == "pmos":
                nw, e1 = t.rule("NW.c1"), t.rule("NW.e1")
                rect(cell, "NWell", _r(tie_at[0] - e1), _r(min(y1 - e1, -nw)), _r(tie_at[1] + tie_w + e1),
                     _r(max(y2 + e1, wf + nw)))
        x_b = tie_at[0]
        pins: dict[str, Box] = {}
        self.gate_straps: dict[str, Box] = {}  # each gate net's strap above the row
        self.diff_straps: dict[str, Box] = {}  # each diffusion net's strap below the row
        for n, y in list(y_gate.items()) + list(y_diff.items()):
            lo = x_b if n == self.bulk else x_lo
            if n == self.bulk and len(tie_at) > 1:
                ends[n] = _r(tie_at[-1] + strap)
            rect(cell, "Metal2", lo, y, ends[n], _r(y + strap))
            if n == self.bulk:  # the bulk strap (the dummies' gates) comes down onto the ring or each tie
                for xt in tie_at:
                    via_array(cell, "Via1", xt, y, _r(xt + strap), _r(y + strap))
                    rect(cell, "Metal1", xt, y, _r(xt + strap), _r(y + strap))
            box = (lo, y, ends[n], _r(y + strap))
            (self.gate_straps if n in y_gate and y == y_gate[n] else self.diff_straps)[n] = box
            if n not in pins:
                pins[n] = box
        # the bulk's pin: the ring's Metal1, or without a ring the Metal2 strap that joins the two ties (a tie's
        # Metal1 is too narrow to land a via on)
        pins[self.bulk + "@body"] = body["B"] if self.guard_ring else pins[self.bulk]
        self.pins = pins
        return pins


def label_pins(cell: kdb.Cell, row: MosRow, pins: dict, ports: list[str]) -> None:
    """Label each port of a drawn row on its Metal2 strap (at the strap's left end), the bulk on its ring or tie
    (Metal1)."""
    for port in ports:
        if port == row.bulk:
            box = pins[port + "@body"]
            label_box(cell, "Metal2" if box == pins.get(port) else "Metal1", port, box)
        else:
            x1, y1, x2, y2 = pins[port]
            label_box(cell, "Metal2", port, (x1, y1, round(x1 + 2 * (y2 - y1), 4), y2))
