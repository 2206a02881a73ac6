"""Grid A* Manhattan router over Metal2 (horizontal), Metal3 (vertical) and Metal4 (horizontal), Metal1 for pin
access (architecture section 4.8).

Grid: one pitch on every layer, the wire's landing pad (a square that holds one via cut and meets the minimum area,
Mn.d) plus the minimum space (Mn.b), so that a pad on one track clears a wire or pad on the next. A node is free for a
net when no shape of another net, nor a shape of no known net, comes within the minimum space of the pad drawn
there; a wire between two free nodes is then free too, since every blocked region is wider than one pitch.
Obstacles: every shape already drawn on Metal1 to Metal4, and every MIM with its plates, which only the net of its
pins may pass under. A pin is a labelled metal shape of a placed cell; the shapes touching it on its layer belong to
its net. The router reaches a pin through an access point: a grid node near it and a short connector (a wire on the
node's layer and, from a layer next to the pin's, a via inside the pin).

Each net is routed by A* from the part already connected to the nearest pin left, with a cost per um on the
preferred direction, a factor for the wrong way and a cost per via. Nets are routed one after another; a pass that
leaves a net unrouted is ripped up and routed again with the failed nets first, at most max_passes times. A net that
still fails raises RouteError naming the net and the pins left apart; nothing is drawn then. Every number is a rule
of "SG13G2 Open Source Layout Rules" read through orctile.tech, or a cost of this router.
"""
from __future__ import annotations

import heapq
import math
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy as np

from orctile.devices.draw import label_box, rect
from orctile.devices.draw import round_um as _r
from orctile.devices.via import via_rules
from orctile.route.via_stack import VIA_ABOVE, ViaStack
from orctile.tech import tech

LAYERS = ("Metal2", "Metal3", "Metal4")
HORIZONTAL = {"Metal2": True, "Metal3": False, "Metal4": True}
LABEL_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
FREE, FOREIGN = -1, -2
THROUGH_PIN_PITCHES = 10  # through_pins: a pin at least this many pitches long carries later branches
TRAPEZOIDS = kdb.TrapezoidDecompositionMode.TD_htrapezoids.to_i()  # Manhattan polygons into boxes

Box = tuple[float, float, float, float]


class RouteError(RuntimeError):
    """A net that could not be routed, with the pins left apart."""


@dataclass(frozen=True)
class Pin:
    """A labelled metal shape that a net must reach: box in um in the routed cell's coordinates."""
    net: str
    name: str
    layer: str
    box: Box


@dataclass
class NetRoute:
    """What the router drew for one net."""
    net: str
    length_um: float = 0.0
    vias: dict[str, int] = field(default_factory=dict)
    layers: set[str] = field(default_factory=set)
    shapes: list[tuple[str, Box]] = field(default_factory=list)


def pins_of(cell: kdb.Cell, inst: kdb.Instance, nets: dict[str, str], name: str) -> list[Pin]:
    """Pins of a placed instance: each port label in the instance's cell (top level, on a metal's text purpose)
    that `nets` maps to a net, with the metal shape under it, moved to the parent's coordinates. A port in `nets`
    with no label, or a label over no metal, raises ValueError."""
    t = tech()
    layout = cell.layout()
    layout.update()  # a freshly built child's bounding boxes, which KLayout asserts on before it reads instances
    child = inst.cell
    trans = inst.dcplx_trans
    found: dict[str, Pin] = {}
    for metal in LABEL_METALS:
        tl = layout.find_layer(*t.layer(metal, "text"))
        ml = layout.find_layer(*t.layer(metal))
        if tl is None:
            continue
        for s in child.shapes(tl).each():
            port = s.text_string
            if port not in nets:
                continue
            point = s.dtext.position()
            under = None
            if ml is not None:
                for it in child.begin_shapes_rec(ml).each():
                    sh = it.shape()
                    if not sh.dbbox().transformed(it.dtrans()).contains(point):
                        continue
                    # the rectangle of the shape under the label (a ring or an L gives the piece it sits on)
                    region = kdb.Region(sh.polygon.transformed(it.trans())) if not sh.is_box() else None
                    pieces = ([sh.dbbox().transformed(it.dtrans())] if region is None else
                              [kdb.DBox(q.bbox()) * layout.dbu for q in
                               region.decompose_trapezoids_to_region(TRAPEZOIDS).each()])
                    hit = [b for b in pieces if b.contains(point)]
                    if hit:
                        under = max(hit, key=lambda b: b.area())
                        break
            if under is None:
                raise ValueError(f"{name}.{port}: label on {metal} over no {metal} shape")
            b = under.transformed(trans)
            found[port] = Pin(nets[port], f"{name}.{port}", metal, (_r(b.left), _r(b.bottom), _r(b.right), _r(b.top)))
    missing = sorted(set(nets) - set(found))
    if missing:
        raise ValueError(f"{name}: no label for port(s) {', '.join(missing)}")
    return list(found.values())


@dataclass
class _Access:
    layer: int  # index in LAYERS
    ix: int
    iy: int
    cost: float
    shapes: list[tuple[str, Box]]  # the connector, drawn only if this access point is used
    pin: Pin


class Router:
    """Route `pins` (grouped by net) in `cell`, over the existing shapes of the cell and its instances.

    widths: per-net wire width in um (default: the landing pad's track width); wrong_way: cost factor of a move
    across a layer's preferred direction; via_cost_um: cost of one via in um of wire; max_passes: rip-up bound;
    greed: weight of the A* distance estimate (1 finds the cheapest path; more is faster and at most that factor
    dearer); max_access: the access points kept for each pin, the cheapest first (a long strap, such as a capacitor
    array's plate strap, needs more than a short pin for the router to reach it anywhere along its length);
    through_pins: once a long pin (THROUGH_PIN_PITCHES pitches or more) is joined, its access points join the
    connected part too, so that a later branch may start anywhere along it (the pin's own metal carries the net;
    without it, only the node where the path reached the pin does). Short pins are left out: a second branch would
    land a second via beside the first, and so would a second access point of a short pin that the first path
    started from; net_layers: for a net, the routing layers it may use (default all), so that two nets meant alike
    take the same layers."""

    @staticmethod
    def grid_um() -> tuple[float, float, float, float]:
        """(wire, pad, space, pitch) of the routing grid: the wire holds a via's cut with its enclosure, the pad is
        the square landing at the minimum area, the space that of wide lines (Mn.e); pitch = pad + space."""
        t = tech()
        space = t.rule("Mn.e")  # Mn.e: the space of lines wider than Mn.e_w / 2 over a run, the router's wires
        v = via_rules("Via2")
        wire = t.snap(max(t.rule("Mn.a"), v.size_um + 2 * v.enclosure_um))  # holds a cut where it must
        pad = t.snap(max(wire, math.sqrt(t.rule("Mn.d"))))  # square landing at the minimum area
        return wire, pad, space, t.snap(pad + space)

    @staticmethod
    def pitch_um() -> float:
        """The routing grid's pitch (grid_um)."""
        return Router.grid_um()[3]

    def __init__(self, cell: kdb.Cell, pins: list[Pin], widths: dict[str, float] | None = None,
                 wrong_way: float = 4.0, via_cost_um: float = 3.0, max_passes: int = 3, margin_um: float = 4.0,
                 area: Box | None = None, greed: float = 1.5, max_access: int = 12, through_pins: bool = False,
                 net_layers: dict[str, tuple[str, ...]] | None = None):
        t = tech()
        self.cell, self.pins = cell, list(pins)
        self.wire, self.pad, self.space, self.pitch = self.grid_um()
        self.bloat = self.space + self.pad / 2  # a node is blocked this close to a foreign shape
        self.widths = dict(widths or {})
        self.wrong_way, self.via_cost, self.greed = wrong_way, via_cost_um, greed
        if max_passes < 1:
            raise ValueError("max_passes must be at least 1")
        self.max_passes = max_passes
        if max_access < 1:
            raise ValueError("max_access must be at least 1")
        self.max_access = max_access
        self.through_pins = through_pins
        self.net_layers = dict(net_layers or {})
        for net, layers in self.net_layers.items():
            if not layers or set(layers) - set(LAYERS):
                raise ValueError(f"net {net}: layers {layers} are not among {', '.join(LAYERS)}")
        self.nets: dict[str, list[Pin]] = {}
        for p in self.pins:
            if p.layer not in ("Metal1",) + LAYERS + ("Metal5", "TopMetal1"):
                raise ValueError(f"pin {p.name} is on {p.layer}, which the router does not reach")
            self.nets.setdefault(p.net, []).append(p)
        for net, width in self.widths.items():
            if width < t.rule("Mn.a") - 1e-9:
                raise ValueError(f"net {net}: width {width} um is under Mn.a")
        # the grid: pins and the cell's extent with a margin
        box = area or self._extent(margin_um)
        self.x0, self.y0 = t.snap(box[0], up=False), t.snap(box[1], up=False)
        self.nx = int((box[2] - self.x0) / self.pitch) + 1
        self.ny = int((box[3] - self.y0) / self.pitch) + 1
        self.net_id = {n: k for k, n in enumerate(sorted(self.nets))}
        self.routes: dict[str, NetRoute] = {}
        self._drawn: dict[str, list[tuple[kdb.DBox, int]]] = {}  # shapes of nets routed in this pass
        self._base = self._obstacles()

    # -------------------------------------------------------------------------------------------- obstacles

    def _extent(self, margin: float) -> Box:
        b = self.cell.dbbox()
        xs = [b.left, b.right] + [v for p in self.pins for v in (p.box[0], p.box[2])]
        ys = [b.bottom, b.top] + [v for p in self.pins for v in (p.box[1], p.box[3])]
        return (min(xs) - margin, min(ys) - margin, max(xs) + margin, max(ys) + margin)

    def _shapes(self, layer: str) -> list[kdb.DBox]:
        """Every shape of the cell (all levels) on a kit layer, as boxes (a polygon gives its rectangles)."""
        layout = self.cell.layout()
        li = layout.find_layer(*tech().layer(layer))
        if li is None:
            return []
        out = []
        for it in self.cell.begin_shapes_rec(li).each():
            s = it.shape()
            if s.is_box():
                out.append(s.dbbox().transformed(it.dtrans()))
            else:
                poly = kdb.Region(s.polygon.transformed(it.trans()))
                for q in poly.decompose_trapezoids_to_region(TRAPEZOIDS).each():
                    out.append(kdb.DBox(q.bbox()) * layout.dbu)
        return out

    def _mark(self, owner: np.ndarray, box: Box, who: int, bloat: float) -> None:
        """Nodes within `bloat` of the box take owner `who` (or FOREIGN where another owner is there)."""
        x1, y1, x2, y2 = box
        ia = max(0, math.ceil((x1 - bloat - self.x0) / self.pitch - 1e-9))
        ib = min(self.nx - 1, math.floor((x2 + bloat - self.x0) / self.pitch + 1e-9))
        ja = max(0, math.ceil((y1 - bloat - self.y0) / self.pitch - 1e-9))
        jb = min(self.ny - 1, math.floor((y2 + bloat - self.y0) / self.pitch + 1e-9))
        if ia > ib or ja > jb:
            return
        # strictly closer than bloat blocks; a node at exactly bloat keeps the minimum space
        xs = self.x0 + np.arange(ia, ib + 1) * self.pitch
        ys = self.y0 + np.arange(ja, jb + 1) * self.pitch
        mx = (xs > x1 - bloat + 1e-6) & (xs < x2 + bloat - 1e-6)
        my = (ys > y1 - bloat + 1e-6) & (ys < y2 + bloat - 1e-6)
        sub = owner[ja:jb + 1, ia:ib + 1]
        hit = np.outer(my, mx)
        if who == FOREIGN:
            sub[hit] = FOREIGN
        else:
            sub[hit & (sub == FREE)] = who
            sub[hit & (sub != who)] = FOREIGN

    def _obstacles(self) -> np.ndarray:
        """Owner of each node per layer before routing: pins' shapes and the shapes touching them are their net's,
        MIMs are the net of the pins on their plates, everything else is FOREIGN."""
        owner = np.full((len(LAYERS), self.ny, self.nx), FREE, dtype=np.int32)
        self._foreign: dict[str, list[tuple[kdb.DBox, int]]] = {}
        for li, layer in enumerate(["Metal1", *LAYERS]):
            shapes = self._shapes(layer)
            pins = [p for p in self.pins if p.layer == layer]
            tagged = []
            narrow = tech().rule("Mn.e_w")
            for b in shapes:
                who = FOREIGN
                for p in pins:
                    pb = kdb.DBox(*p.box)
                    wide = min(p.box[2] - p.box[0], p.box[3] - p.box[1]) >= narrow - 1e-9 or layer == "Metal1"
                    # a pin narrower than Mn.e_w stays closed to its own net's wires on its layer (a pad on it would
                    # widen it, and its neighbours at Mn.b would break Mn.e); its net reaches it by a via
                    if wide and (b.overlaps(pb) or b.touches(pb)):
                        who = self.net_id[p.net] if who in (FOREIGN, self.net_id[p.net]) else FOREIGN
                tagged.append((b, who))
                if layer != "Metal1":
                    self._mark(owner[li - 1], (b.left, b.bottom, b.right, b.top), who, self.bloat)
            self._foreign[layer] = tagged
        for via in ("Via1", "Via2", "Via3"):
            self._foreign[via] = [(b, FOREIGN) for b in self._shapes(via)]
        # MIM plates (Metal5 and TopMetal1 over a MIM) keep other nets' wires from under them on every layer
        plates = [p for p in self.pins if p.layer in ("Metal5", "TopMetal1")]
        for b in self._shapes("MIM"):
            who = FOREIGN
            for p in plates:
                if b.overlaps(kdb.DBox(*p.box)):
                    who = self.net_id[p.net]
            grown = (b.left - tech().rule("MIM.c"), b.bottom - tech().rule("MIM.c"),
                     b.right + tech().rule("MIM.c"), b.top + tech().rule("MIM.c"))
            for li in range(len(LAYERS)):
                self._mark(owner[li], grown, who, self.bloat)
        return owner

    # -------------------------------------------------------------------------------------------- access

    def _xy(self, ix: int, iy: int) -> tuple[float, float]:
        return (_r(self.x0 + ix * self.pitch), _r(self.y0 + iy * self.pitch))

    def _clear(self, layer: str, box: Box, net: int) -> bool:
        """True when `box` keeps the minimum space on `layer`: from every shape of another net (or of no known net)
        on a metal, and from every cut on a via layer whatever its net."""
        if layer in VIA_ABOVE.values():
            space, same_net_too = via_rules(layer).space_um, True
        else:
            space, same_net_too = self.space if layer != "Metal1" else tech().rule("M1.b"), False
        b = kdb.DBox(*box).enlarged(space - 1e-4, space - 1e-4)
        for s, who in self._foreign.get(layer, []) + self._drawn.get(layer, []):
            if (same_net_too or who != net) and b.overlaps(s):
                return False
        return True

    def _wire_box(self, a: tuple[float, float], b: tuple[float, float], width: float) -> Box:
        h = width / 2
        return (_r(min(a[0], b[0]) - h), _r(min(a[1], b[1]) - h), _r(max(a[0], b[0]) + h), _r(max(a[1], b[1]) + h))

    def _pad_box(self, x: float, y: float) -> Box:
        h = self.pad / 2
        return (_r(x - h), _r(y - h), _r(x + h), _r(y + h))

    def _cut_point(self, pin: Pin, via: str, x: float, y: float) -> tuple[float, float] | None:
        """The point of the pin box nearest (x, y) where a cut of `via` sits with its plain enclosure on every side
        and its end-of-line enclosure along the pin's length; None when the pin is too narrow."""
        t = tech()
        r = via_rules(via)
        lo_enc = {"Via1": t.rule("V1.c"), "TopVia1": t.rule("TV1.c")}.get(via, t.rule("Vn.c"))
        x1, y1, x2, y2 = pin.box
        long_x = (x2 - x1) >= (y2 - y1)
        ex = r.enclosure_um if long_x else lo_enc
        ey = lo_enc if long_x else r.enclosure_um
        h = r.size_um / 2
        ax, bx = x1 + ex + h, x2 - ex - h
        ay, by = y1 + ey + h, y2 - ey - h
        if ax > bx + 1e-9 or ay > by + 1e-9:
            return None

        def on_grid(v: float, lo: float, hi: float) -> float | None:
            for c in (t.snap(min(max(v, lo), hi), up=False), t.snap(min(max(v, lo), hi), up=True)):
                if lo - 1e-9 <= c <= hi + 1e-9:
                    return c
            return None

        cx, cy = on_grid(x, ax, bx), on_grid(y, ay, by)
        return None if cx is None or cy is None else (cx, cy)

    def _access(self, pin: Pin, net: int, width: float, owner: np.ndarray) -> list[_Access]:
        """Access points of a pin: nodes within two pitches of it, on its layer or a routing layer next to it."""
        names = ["Metal1", *LAYERS, "Metal5", "TopMetal1"]
        k = names.index(pin.layer)
        out = []
        x1, y1, x2, y2 = pin.box
        reach = 2 * self.pitch
        ia = max(0, math.floor((x1 - reach - self.x0) / self.pitch))
        ib = min(self.nx - 1, math.ceil((x2 + reach - self.x0) / self.pitch))
        ja = max(0, math.floor((y1 - reach - self.y0) / self.pitch))
        jb = min(self.ny - 1, math.ceil((y2 + reach - self.y0) / self.pitch))
        for li, layer in enumerate(LAYERS):
            lk = names.index(layer)
            if abs(lk - k) > 1 and not (pin.layer == "TopMetal1" and layer == "Metal4"):
                continue
            for iy in range(ja, jb + 1):
                for ix in range(ia, ib + 1):
                    if owner[li, iy, ix] not in (FREE, net):
                        continue
                    x, y = self._xy(ix, iy)
                    shapes = self._connector(pin, layer, x, y, width)
                    if shapes is None:
                        continue
                    if all(self._clear(lay, box, net) for lay, box in shapes):
                        cost = abs(x - min(max(x, x1), x2)) + abs(y - min(max(y, y1), y2))
                        out.append(_Access(li, ix, iy, cost + (0 if lk == k else self.via_cost), shapes, pin))
        return sorted(out, key=lambda a: (a.cost, a.layer, a.iy, a.ix))[:self.max_access]

    def _connector(self, pin: Pin, layer: str, x: float, y: float, width: float) -> list[tuple[str, Box]] | None:
        """Shapes that join the node (x, y) on `layer` to the pin, or None if no such join exists."""
        names = ["Metal1", *LAYERS, "Metal5", "TopMetal1"]
        x1, y1, x2, y2 = pin.box
        if layer == pin.layer:
            # a wire from the node to the nearest point of the pin's centre line, straight or with one bend; not on
            # a pin narrower than Mn.e_w, which the pad would widen so that its neighbours at Mn.b break Mn.e
            t = tech()
            if min(x2 - x1, y2 - y1) < t.rule("Mn.e_w") - 1e-9 and layer != "Metal1":
                return None
            h = width / 2
            cx = min(max(x, x1 + h), x2 - h) if x2 - x1 >= width else (x1 + x2) / 2
            cy = min(max(y, y1 + h), y2 - h) if y2 - y1 >= width else (y1 + y2) / 2
            c = (t.snap(cx, up=False), t.snap(cy, up=False))
            return [(layer, self._pad_box(x, y))] + self._bend(layer, (x, y), c, width)
        lower, upper = sorted((pin.layer, layer), key=names.index)
        if pin.layer == "TopMetal1":
            lower = "Metal4"
        via = VIA_ABOVE[lower] if names.index(upper) - names.index(lower) == 1 else None
        if pin.layer == "TopMetal1":
            return None  # a top plate is reached by the caller's own stack
        if via is None:
            return None
        c = self._cut_point(pin, via, x, y)
        if c is None:
            return None
        stack = ViaStack(lower, upper, c[0], c[1], self.pad, self.pad)
        shapes = [(layer, self._pad_box(x, y))] + self._bend(layer, (x, y), c, width)
        for lay, boxes in stack.shapes().items():
            for b in boxes:
                if lay == pin.layer:
                    continue  # the pin itself is the landing on its own layer
                shapes.append((lay, b))
        return shapes

    def _bend(self, layer: str, a: tuple[float, float], c: tuple[float, float], width: float):
        """Wires from a to c along the layer's preferred direction first, then across: none, one or two boxes."""
        if a == c:
            return []
        corner = (c[0], a[1]) if HORIZONTAL[layer] else (a[0], c[1])
        out = []
        for p, q in ((a, corner), (corner, c)):
            if p != q:
                out.append((layer, self._wire_box(p, q, width)))
        return out

    # -------------------------------------------------------------------------------------------- search

    def _blocked(self, owner: np.ndarray, net: int, width: float) -> np.ndarray:
        blocked = (owner != FREE) & (owner != net)
        extra = width / 2 - self.pad / 2
        if extra > 1e-9:  # a wider net keeps its own half width clear
            steps = math.ceil(extra / self.pitch - 1e-9)
            grown = blocked.copy()
            for _ in range(steps):
                g = grown.copy()
                g[:, 1:, :] |= grown[:, :-1, :]
                g[:, :-1, :] |= grown[:, 1:, :]
                g[:, :, 1:] |= grown[:, :, :-1]
                g[:, :, :-1] |= grown[:, :, 1:]
                grown = g
            blocked = grown
        name = next(n for n, k in self.net_id.items() if k == net)
        for li, layer in enumerate(LAYERS):
            if name in self.net_layers and layer not in self.net_layers[name]:
                blocked[li] = True  # a layer this net may not use: its access points there are refused too
        return blocked

    def _astar(self, blocked: np.ndarray, sources: dict[int, float], targets: set[int]) -> list[int] | None:
        """Cheapest path from any source node to any target node; nodes are l*ny*nx + iy*nx + ix."""
        nl, ny, nx = blocked.shape
        tx = [n % nx for n in targets]
        ty = [(n // nx) % ny for n in targets]
        bx1, bx2, by1, by2 = min(tx), max(tx), min(ty), max(ty)
        p = self.pitch
        flat = blocked.ravel()

        w = self.greed * p  # above 1 the search is greedy: faster, and at most that factor longer than the best

        def h(n: int) -> float:
            ix, iy = n % nx, (n // nx) % ny
            return w * (max(bx1 - ix, 0, ix - bx2) + max(by1 - iy, 0, iy - by2))

        best: dict[int, float] = {}
        came: dict[int, int] = {}
        heap = []
        for n, c in sources.items():
            best[n] = c
            heapq.heappush(heap, (c + h(n), c, n))
        while heap:
            f, g, n = heapq.heappop(heap)
            if g > best.get(n, math.inf) + 1e-12:
                continue
            if n in targets:
                path = [n]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            l, rem = divmod(n, ny * nx)
            iy, ix = divmod(rem, nx)
            horizontal = HORIZONTAL[LAYERS[l]]
            moves = []
            if ix > 0:
                moves.append((n - 1, p if horizontal else p * self.wrong_way))
            if ix < nx - 1:
                moves.append((n + 1, p if horizontal else p * self.wrong_way))
            if iy > 0:
                moves.append((n - nx, p * self.wrong_way if horizontal else p))
            if iy < ny - 1:
                moves.append((n + nx, p * self.wrong_way if horizontal else p))
            if l > 0:
                moves.append((n - ny * nx, self.via_cost))
            if l < nl - 1:
                moves.append((n + ny * nx, self.via_cost))
            for m, c in moves:
                if flat[m]:
                    continue
                gm = g + c
                if gm < best.get(m, math.inf) - 1e-12:
                    best[m] = gm
                    came[m] = n
                    heapq.heappush(heap, (gm + h(m), gm, m))
        return None

    # -------------------------------------------------------------------------------------------- routing

    def _node(self, a: _Access) -> int:
        return (a.layer * self.ny + a.iy) * self.nx + a.ix

    def _route_net(self, net: str, owner: np.ndarray) -> NetRoute | None:
        """Route one net on `owner` (marking its shapes there); None when a pin can't be reached."""
        nid = self.net_id[net]
        width = self.widths.get(net, self.wire)
        pins = self.nets[net]
        if len(pins) < 2:
            return NetRoute(net)  # a port reached from outside: nothing to join here
        access = {p.name: self._access(p, nid, width, owner) for p in pins}
        if net in self.net_layers:
            access = {k: [a for a in v if LAYERS[a.layer] in self.net_layers[net]] for k, v in access.items()}
        empty = [name for name, a in access.items() if not a]
        if empty:
            self._failure = (net, empty, [p.name for p in pins if p.name not in empty])
            return None
        route = NetRoute(net)
        blocked = self._blocked(owner, nid, width)
        first = min(pins, key=lambda p: len(access[p.name]))
        tree: dict[int, float] = {self._node(a): a.cost for a in access[first.name]}
        by_node = {self._node(a): a for a in access[first.name]}
        joined, used = [first.name], []
        left = [p for p in pins if p is not first]
        paths = []
        while left:
            # the pin left nearest to the connected part's box
            ixs = [self._ix(n) for n in tree]
            iys = [self._iy(n) for n in tree]
            tgt = min(left, key=lambda p: min(max(min(ixs) - a.ix, 0, a.ix - max(ixs)) +
                                              max(min(iys) - a.iy, 0, a.iy - max(iys)) for a in access[p.name]))
            targets = {self._node(a): a for a in access[tgt.name]}
            path = self._astar(blocked, tree, set(targets))
            if path is None:
                self._failure = (net, [tgt.name], joined)
                return None
            if path[0] in by_node and by_node[path[0]] not in used:
                used.append(by_node[path[0]])
            used.append(targets[path[-1]])
            paths.append(path)
            for n in path:
                tree[n] = 0.0
            joined.append(tgt.name)
            left.remove(tgt)
            if self.through_pins:
                self._through(tree, by_node, access, used, path, first, tgt)
        self._geometry(route, paths, used, width)
        self._merge_cuts(route)
        self._close_notches(route, pins)
        for layer, box in route.shapes:
            if layer in LAYERS:
                self._mark(owner[LAYERS.index(layer)], box, nid, self.space + self.pad / 2)
            self._drawn.setdefault(layer, []).append((kdb.DBox(*box), nid))
        return route

    def _long(self, pin: Pin) -> bool:
        x1, y1, x2, y2 = pin.box
        return max(x2 - x1, y2 - y1) >= THROUGH_PIN_PITCHES * self.pitch

    def _through(self, tree: dict, by_node: dict, access: dict, used: list, path: list, first: Pin,
                 tgt: Pin) -> None:
        """through_pins: after a path, the connected part holds the access points of every long pin joined, except
        those within two pitches of an access point already used (a second via there would crowd the first), and no
        other access point of a short first pin (it is reached once)."""
        def crowded(a: _Access) -> bool:
            return any(u.layer == a.layer and abs(u.ix - a.ix) <= 2 and abs(u.iy - a.iy) <= 2 for u in used)

        on_path = set(path)
        for a in access[first.name]:
            n = self._node(a)
            if n in tree and n not in on_path and by_node.get(n) is a and a not in used and \
                    (not self._long(first) or crowded(a)):
                del tree[n]
        if self._long(tgt):
            for a in access[tgt.name]:
                n = self._node(a)
                if n not in tree and not crowded(a):
                    tree[n] = a.cost
                    by_node[n] = a

    def _ix(self, n: int) -> int:
        return n % self.nx

    def _iy(self, n: int) -> int:
        return (n // self.nx) % self.ny

    def _geometry(self, route: NetRoute, paths: list[list[int]], used: list[_Access], width: float) -> None:
        """Wires, pads and vias of the paths, and the connectors of the access points used."""
        nyx = self.ny * self.nx
        for path in paths:
            run = [path[0]]
            for a, b in zip(path, path[1:]):
                la, lb = a // nyx, b // nyx
                if la != lb:
                    self._segment(route, run, width)
                    x, y = self._xy(self._ix(a), self._iy(a))
                    lower = LAYERS[min(la, lb)]
                    upper = LAYERS[max(la, lb)]
                    stack = ViaStack(lower, upper, x, y, self.pad, self.pad)
                    for lay, boxes in stack.shapes().items():
                        for box in boxes:
                            route.shapes.append((lay, box))
                    for lay, n in stack.vias().items():
                        route.vias[lay] = route.vias.get(lay, 0) + n
                    route.layers.update((lower, upper))
                    run = [b]
                else:
                    run.append(b)
            self._segment(route, run, width)
        for a in used:
            for lay, box in a.shapes:
                route.shapes.append((lay, box))
                if lay in VIA_ABOVE.values():
                    route.vias[lay] = route.vias.get(lay, 0) + 1
            wires = [b for lay, b in a.shapes[1:] if lay == LAYERS[a.layer] and
                     abs(min(b[2] - b[0], b[3] - b[1]) - width) < 1e-6]
            route.length_um += sum(max(b[2] - b[0], b[3] - b[1]) - width for b in wires)
        route.length_um = _r(route.length_um)

    def _merge_cuts(self, route: NetRoute) -> None:
        """Where two cuts of one net on one via layer come closer than the via's space (a connector's via beside a
        path's), keep the first and bridge the second's position to it on both metals."""
        names = ["Metal1", *LAYERS, "Metal5", "TopMetal1"]
        kept: list[tuple[str, Box]] = []
        out: list[tuple[str, Box]] = []
        for layer, box in route.shapes:
            if layer not in VIA_ABOVE.values():
                out.append((layer, box))
                continue
            r = via_rules(layer)
            near = next((k for lay, k in kept if lay == layer and
                         max(abs(k[0] - box[0]), abs(k[1] - box[1])) < r.size_um + r.space_um - 1e-9), None)
            if near is None:
                kept.append((layer, box))
                out.append((layer, box))
                continue
            route.vias[layer] -= 1
            below = [m for m, v in VIA_ABOVE.items() if v == layer][0]
            above = names[names.index(below) + 1]
            a = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
            b = ((near[0] + near[2]) / 2, (near[1] + near[3]) / 2)
            for metal in (below, above):
                out.append((metal, self._wire_box(a, (b[0], a[1]), self.pad)))
                out.append((metal, self._wire_box((b[0], a[1]), b, self.pad)))
        route.shapes[:] = out

    def _close_notches(self, route: NetRoute, pins: list[Pin]) -> None:
        """Fill the notches narrower than the minimum space that pads, wires, connectors and pins of one net leave
        between them on a metal (Mn.b counts a notch as a space): the net's metal on each layer, with its pins,
        grown and shrunk by half the space; the fill is added to the net's shapes."""
        t = tech()
        half = round(t.snap(self.space / 2) / 0.001)
        out = []
        for layer in sorted({lay for lay, _ in route.shapes if lay in LAYERS}):
            mine = kdb.Region([kdb.Box(*(round(v / 0.001) for v in b)) for lay, b in route.shapes if lay == layer])
            mine += kdb.Region([kdb.Box(*(round(v / 0.001) for v in p.box)) for p in pins if p.layer == layer])
            mine.merge()
            # only near the route's own shapes: a gap between two pins that the route does not come near is the
            # cells' own (filling it would join two of a cell's straps of one net into one wide line)
            own = kdb.Region([kdb.Box(*(round(v / 0.001) for v in b)) for lay, b in route.shapes if lay == layer])
            fill = (mine.sized(half, half, 2).sized(-half, -half, 2) - mine) & own.sized(2 * half)
            for q in fill.decompose_trapezoids_to_region(TRAPEZOIDS).each():
                b = q.bbox()
                out.append((layer, (_r(b.left * 0.001), _r(b.bottom * 0.001), _r(b.right * 0.001),
                                    _r(b.top * 0.001))))
        route.shapes.extend(out)

    def _segment(self, route: NetRoute, run: list[int], width: float) -> None:
        """A run of nodes on one layer: each straight stretch as one wire, a pad at the ends and at each turn."""
        if not run:
            return
        layer = LAYERS[run[0] // (self.ny * self.nx)]
        route.layers.add(layer)
        grid = [(self._ix(n), self._iy(n)) for n in run]
        corners = [grid[0]]
        for i in range(1, len(grid) - 1):
            if (grid[i][0] - grid[i - 1][0], grid[i][1] - grid[i - 1][1]) != \
                    (grid[i + 1][0] - grid[i][0], grid[i + 1][1] - grid[i][1]):
                corners.append(grid[i])
        if len(grid) > 1:
            corners.append(grid[-1])
        pts = [self._xy(*c) for c in corners]
        for pt in pts:
            route.shapes.append((layer, self._pad_box(*pt)))
        for a, b in zip(pts, pts[1:]):
            route.shapes.append((layer, self._wire_box(a, b, width)))
            route.length_um += abs(b[0] - a[0]) + abs(b[1] - a[1])

    def route(self) -> dict[str, NetRoute]:
        """Route every net and draw it into the cell; raises RouteError (and draws nothing) if a net fails."""
        order = sorted(self.nets, key=lambda n: (self._span(n), n))
        for attempt in range(1, self.max_passes + 1):
            owner = self._base.copy()
            self._drawn: dict[str, list[tuple[kdb.DBox, int]]] = {}
            routes, failed = {}, []
            for net in order:
                r = self._route_net(net, owner)
                if r is None:
                    failed.append((net, self._failure))
                else:
                    routes[net] = r
            if not failed:
                self.routes = routes
                self.passes = attempt
                self._draw()
                return routes
            order = [n for n, _ in failed] + [n for n in order if n not in dict(failed)]
        net, (_, apart, joined) = failed[0]
        raise RouteError(f"net {net}: pin(s) {', '.join(apart)} left apart from {', '.join(joined) or 'nothing'} "
                         f"after {self.max_passes} passes on {', '.join(LAYERS)}")

    def _span(self, net: str) -> float:
        pins = self.nets[net]
        xs = [v for p in pins for v in (p.box[0], p.box[2])]
        ys = [v for p in pins for v in (p.box[1], p.box[3])]
        return (max(xs) - min(xs)) + (max(ys) - min(ys))

    def _draw(self) -> None:
        for r in self.routes.values():
            for layer, box in r.shapes:
                rect(self.cell, layer, *box)

    def report(self) -> str:
        """Markdown table of the route: length, vias and layers per net, and the totals."""
        lines = ["| net | length_um | vias | layers |", "|---|---|---|---|"]
        total_l, total_v = 0.0, 0
        for net in sorted(self.routes):
            r = self.routes[net]
            nv = sum(r.vias.values())
            vias = ", ".join(f"{k} {v}" for k, v in sorted(r.vias.items())) or "0"
            lines.append(f"| {net} | {r.length_um:.2f} | {vias} | {', '.join(sorted(r.layers))} |")
            total_l += r.length_um
            total_v += nv
        lines.append(f"| total | {total_l:.2f} | {total_v} | |")
        return "\n".join(lines)


def route_block(top: kdb.Cell, insts: dict[str, kdb.Instance], connections: dict[str, dict[str, str]],
                ports: list[str], **options) -> Router:
    """Route a block of placed instances: the pins of each instance (its ports mapped to the block's nets by
    connections[name]), then each of the block's ports labelled in the top cell on one pin of its net. Returns the
    router (its routes and report)."""
    pins = []
    for name, inst in insts.items():
        pins += pins_of(top, inst, connections[name], name)
    router = Router(top, pins, **options)
    router.route()
    for port in ports:
        pin = next((p for p in pins if p.net == port), None)
        if pin is None:
            raise RouteError(f"port {port} is on no instance's pin")
        label_box(top, pin.layer, port, pin.box)
    return router
