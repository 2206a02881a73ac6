"""Thick-oxide (3.3 V) MOS devices sg13_hv_nmos and sg13_hv_pmos, drawn on klayout.db.

Fingers run vertically side by side, sharing source/drain diffusion; even contact columns are the source,
odd ones the drain. Sources join in a Metal1 strap below the device, drains in a strap above it; the gates join
in a GatPoly bar above the device with one contact at its left end. A tie strip (ptap for NMOS, ntap in the
well for PMOS) runs at the left as the bulk B, unless tie is false: then the device's body is a guard ring that its
caller draws round it (orctile.primitives.switch_group), and there is no B pin. Every number is a rule of "SG13G2 Open Source Layout Rules"
read through orctile.tech.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from orctile import spice
from orctile.devices.draw import cut_positions, label_box, new_layout, rect
from orctile.devices.draw import round_um as _r
from orctile.devices.tap import tap
from orctile.tech import tech

KINDS = ("nmos", "pmos")
STRAP_UM = 0.28  # height of the source and drain straps; below 0.3 um so M1.e (wide-metal space) never applies


@dataclass
class Mos:
    """One HV MOS: kind 'nmos' or 'pmos', total width w_um, length l_um, nf fingers (w_um/nf on the grid)."""

    kind: str = "nmos"
    w_um: float = 2.0
    l_um: float = 0.45
    nf: int = 1
    name: str = ""
    tie: bool = True

    def __post_init__(self):
        t = tech()
        if self.kind not in KINDS:
            raise ValueError(f"MOS kind '{self.kind}' is neither nmos nor pmos")
        pre = "nmosHV" if self.kind == "nmos" else "pmosHV"
        max_ng = int(t.limit(f"{pre}_maxNG"))
        if not isinstance(self.nf, int) or not 1 <= self.nf <= max_ng:
            raise ValueError(f"{self.nf} fingers is outside 1..{max_ng}")
        wf = self.finger_um
        lo_w, hi_w = t.limit(f"{pre}_minW") * 1e6, t.limit(f"{pre}_maxW") * 1e6
        lo_l, hi_l = t.limit(f"{pre}_minL") * 1e6, t.limit(f"{pre}_maxL") * 1e6
        if not lo_w - 1e-9 <= wf <= hi_w + 1e-9:
            raise ValueError(f"finger width {wf:g} um is outside the kit's {lo_w:g}..{hi_w:g} um")
        if not lo_l - 1e-9 <= self.l_um <= hi_l + 1e-9:
            raise ValueError(f"length {self.l_um:g} um is outside the kit's {lo_l:g}..{hi_l:g} um")
        for what, x in (("finger width", wf), ("length", self.l_um)):
            if abs(x / t.grid - round(x / t.grid)) > 1e-6:
                raise ValueError(f"{what} {x:g} um is off the {t.grid} um grid")
        if not self.name:
            self.name = f"{self.kind}_hv"

    @property
    def finger_um(self) -> float:
        return _r(self.w_um / self.nf)

    @property
    def model(self) -> str:
        return f"sg13_hv_{self.kind}"

    def draw(self, cell: kdb.Cell) -> dict[str, tuple[float, float, float, float]]:
        """Draw the device into `cell` (origin at the first source diffusion's lower left corner), no labels.

        Returns the Metal1 pin boxes (x1, y1, x2, y2) in um: 'S', 'D' (straps), 'G' (gate pad), 'B' (tie, only
        when tie is true).
        """
        t = tech()
        cnt, cc, cd, ce, cf = (t.rule(r) for r in ("Cnt.a", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f"))
        gc, m1b, m1c1 = t.rule("Gat.c"), t.rule("M1.b"), t.rule("M1.c1")
        wf, L, nf = self.finger_um, self.l_um, self.nf
        end = _r(cc + cnt + cf)  # outer S/D: Cnt.c + contact + Cnt.f
        inner = _r(2 * cf + cnt)  # shared S/D between two gates: Cnt.f + contact + Cnt.f
        xa = _r(2 * end + nf * L + (nf - 1) * inner)
        rect(cell, "Activ", 0, 0, xa, wf)
        # gate fingers: Gat.c end cap below, up into the bar above
        bar_h = _r(cnt + 2 * cd)  # bar holds one contact with Cnt.d on both sides
        bar_y1 = _r(wf + gc)
        bar_y2 = _r(bar_y1 + bar_h)
        gates = [_r(end + i * (L + inner)) for i in range(nf)]
        for x in gates:
            rect(cell, "GatPoly", x, -gc, x + L, bar_y2)
        bar_x1 = _r(-(ce + cnt + cd))  # gate contact sits Cnt.e clear of Activ in x
        rect(cell, "GatPoly", bar_x1, bar_y1, gates[-1] + L, bar_y2)
        gx1 = _r(bar_x1 + cd)
        rect(cell, "Cont", gx1, bar_y1 + cd, gx1 + cnt, bar_y1 + cd + cnt)
        # gate pad: M1.c1 above and below the contact; wide enough for M1.d (min area)
        pad_h = _r(cnt + 2 * m1c1)
        pad_w = t.snap(max(cnt, t.rule("M1.d") / pad_h))
        pad = (_r(gx1 + cnt - pad_w), _r(bar_y1 + cd - m1c1), _r(gx1 + cnt), _r(bar_y1 + cd + cnt + m1c1))
        rect(cell, "Metal1", *pad)
        # S/D contact columns
        cols = [cc] + [_r(g + L + cf) for g in gates]
        ys = cut_positions(0, wf, cnt, t.rule("Cnt.b"), cc)
        if not ys:
            raise ValueError(f"finger width {wf} um holds no contact")
        col_lo, col_hi = _r(ys[0] - m1c1), _r(ys[-1] + cnt + m1c1)
        src_y2 = _r(col_lo - m1b)  # source strap top, M1.b below the drain columns' ends
        src = (0.0, _r(src_y2 - STRAP_UM), xa, src_y2)
        drn_y1 = _r(max(col_hi + m1b, pad[1]))  # drain strap bottom, M1.b above the source columns' ends
        drn = (_r(cols[1]), drn_y1, _r(cols[-1 if nf % 2 else -2] + cnt), _r(drn_y1 + STRAP_UM))
        for j, x in enumerate(cols):
            for y in ys:
                rect(cell, "Cont", x, y, x + cnt, y + cnt)
            if j % 2 == 0:
                rect(cell, "Metal1", x, src[1], x + cnt, col_hi)
            else:
                rect(cell, "Metal1", x, col_lo, x + cnt, drn[3])
        rect(cell, "Metal1", *src)
        rect(cell, "Metal1", *drn)
        # bulk tie at the left, Act.b and M1.b clear of the gate pad; spans both straps
        tie_w = _r(cnt + 2 * cc)
        tx2 = _r(min(pad[0] - m1b - cc, -t.rule("TGO.b") - t.rule("TGO.c")))
        if self.tie:
            tie = tap(cell, "ptap" if self.kind == "nmos" else "ntap", _r(tx2 - tie_w), src[1], tx2, drn[3])
        # ThickGateOx over the device: TGO.c beyond the gates over Activ (covers TGO.a too)
        g = t.rule("TGO.c")
        rect(cell, "ThickGateOx", -g, -g, xa + g, wf + g)
        if self.kind == "pmos":
            s = t.rule("pSD.i1")  # pSD enclosure of a PFET gate inside ThickGateOx
            rect(cell, "pSD", -s, -s, xa + s, wf + s)
            nw = t.rule("NW.c1")  # NWell enclosure of P+Activ inside ThickGateOx; NW.e1 for the tie
            left = _r(tx2 - tie_w - t.rule("NW.e1")) if self.tie else _r(-nw)
            rect(cell, "NWell", left, _r(src[1] - nw), xa + nw, _r(drn[3] + nw))
        pins = {"S": src, "D": drn, "G": pad}
        if self.tie:
            pins["B"] = _box_um(tie["B"])
        return pins

    def cell(self, layout: kdb.Layout | None = None) -> kdb.Cell:
        """A standalone cell with ports D G S B labelled on Metal1."""
        layout = layout or new_layout()
        cell = layout.create_cell(self.name)
        pins = self.draw(cell)
        for port, box in pins.items():
            label_box(cell, "Metal1", port, box)
        return cell

    def spice(self) -> str:
        return spice.render("mos", name=self.name, kind=self.kind, w=spice.um(self.w_um),
                            l=spice.um(self.l_um), nf=self.nf)


def _box_um(box: tuple) -> tuple[float, float, float, float]:
    return tuple(_r(v) for v in box)
