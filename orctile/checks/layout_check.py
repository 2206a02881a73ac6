"""Orctile's own layout check (architecture sections 4 and 7): guard rings, dummy rings and common centroids.

    python -m orctile.checks.layout_check [--rules signoff/layout_rules.toml] [--gds build/gds] [CELL ...]

Reads only the rules file, the GDS of each cell it lists (GDS_DIR/CELL.gds, top cell CELL) and the kit's layer map
through orctile.tech. Nets come from klayout.db.LayoutToNetlist on the flattened cell; a port is the net under its
label in the top cell. Prints one line per cell and requirement; exits 1 when anything fails or cannot be checked
(missing GDS, cell or label, a rules entry it cannot parse), 0 only when every requirement passes.
"""
from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from orctile.tech import tech

RULES = Path("signoff/layout_rules.toml")
GDS_DIR = Path("build/gds")
LABEL_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CENTROID_BY = ("top", "gate", "drain")  # MIM units by top-plate net; MOS fingers by gate or drain net
CENTROID_KEYS = {"name": str, "by": str, "groups": list, "tolerance_pitch": (int, float)}
EPS = 1e-9  # a bound is met when reached exactly
# the conductors and their joins, bottom up: gates and diffusions up to Metal2, MIM plates down to Metal2
CONDUCTORS = ("GatPoly", "sd", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
              "Metal5", "TopVia1", "TopMetal1", "Vmim", "MIM")
JOINS = (("GatPoly", "Cont"), ("sd", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"),
         ("Metal2", "Via2"), ("Via2", "Metal3"), ("Metal3", "Via3"), ("Via3", "Metal4"), ("Metal4", "Via4"),
         ("Via4", "Metal5"), ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1"), ("TopMetal1", "Vmim"), ("Vmim", "MIM"))


class LayoutCheckError(Exception):
    """A rules entry, GDS, cell or label that the check cannot use: always a failure."""


# -------------------------------------------------------------------------------------------------------- rules

def load_rules(path: Path) -> dict[str, dict]:
    """The rules file as {cell: requirements}; raises LayoutCheckError naming what is wrong."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LayoutCheckError(f"rules file {path} is missing") from None
    except (OSError, UnicodeDecodeError) as err:
        raise LayoutCheckError(f"rules file {path} cannot be read: {err}") from None
    return load_rules_text(text, path)


def load_rules_text(text: str, path: Path | str = "rules") -> dict[str, dict]:
    """Rules from TOML text (see load_rules); `path` names it in messages."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise LayoutCheckError(f"rules file {path} is not TOML: {err}") from None
    if not data:
        raise LayoutCheckError(f"rules file {path} lists no cells")
    rules = {}
    for cell, req in data.items():
        if not isinstance(req, dict):
            raise LayoutCheckError(f"{path}: '{cell}' must be a table of requirements, not {type(req).__name__}")
        rules[cell] = _cell_rules(f"{path}: [{cell}]", req)
    return rules


def _cell_rules(where: str, req: dict) -> dict:
    out = {}
    for key, value in req.items():
        if key == "guard_ring":
            if not isinstance(value, bool):
                raise LayoutCheckError(f"{where} guard_ring must be true or false, not {value!r}")
            if value:
                out[key] = True
        elif key in ("mim_dummy_ring", "row_end_dummies"):
            if not isinstance(value, str) or not value:
                raise LayoutCheckError(f"{where} {key} must name a label, not {value!r}")
            out[key] = value
        elif key == "centroid":
            if not isinstance(value, list) or not value:
                raise LayoutCheckError(f"{where} centroid must be an array of tables ([[CELL.centroid]])")
            out[key] = [_centroid_rule(where, k, c) for k, c in enumerate(value)]
            names = [c["name"] for c in out[key]]
            if len(set(names)) != len(names):
                raise LayoutCheckError(f"{where} centroid names repeat: {names}")
        else:
            raise LayoutCheckError(f"{where} unknown key '{key}' (known: guard_ring, mim_dummy_ring, "
                                   f"row_end_dummies, centroid)")
    if not out:
        raise LayoutCheckError(f"{where} has no requirement")
    return out


def _centroid_rule(where: str, k: int, c) -> dict:
    where = f"{where} centroid {k + 1}"
    if not isinstance(c, dict):
        raise LayoutCheckError(f"{where} must be a table")
    if set(c) != set(CENTROID_KEYS):
        raise LayoutCheckError(f"{where} must have exactly the keys {sorted(CENTROID_KEYS)}, has {sorted(c)}")
    for key, kind in CENTROID_KEYS.items():
        if not isinstance(c[key], kind) or isinstance(c[key], bool):
            raise LayoutCheckError(f"{where} {key} has the wrong type: {c[key]!r}")
    if c["by"] not in CENTROID_BY:
        raise LayoutCheckError(f"{where} by = {c['by']!r} is none of {', '.join(CENTROID_BY)}")
    groups = c["groups"]
    if not groups or not all(isinstance(g, str) and g for g in groups) or len(set(groups)) != len(groups):
        raise LayoutCheckError(f"{where} groups must be distinct label names, not {groups!r}")
    if not c["tolerance_pitch"] > 0:
        raise LayoutCheckError(f"{where} tolerance_pitch must be positive, not {c['tolerance_pitch']!r}")
    return dict(c, tolerance_pitch=float(c["tolerance_pitch"]))


# ---------------------------------------------------------------------------------------------------------- GDS

def _xy(p: kdb.Point, dbu: float) -> str:
    return f"({p.x * dbu:.3f}, {p.y * dbu:.3f}) um"


@dataclass
class Unit:
    """A MIM unit or a MOS finger: its box (dbu) and nets (cluster ids)."""
    box: kdb.Box
    nets: tuple

    @property
    def centre(self) -> kdb.Point:
        return self.box.center()


class Gds:
    """One cell of a GDS file, flattened: kit layers as Regions, nets by LayoutToNetlist, ports by label."""

    def __init__(self, path: Path, cell: str):
        if not Path(path).is_file():
            raise LayoutCheckError(f"GDS {path} is missing")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as err:
            raise LayoutCheckError(f"GDS {path} cannot be read: {err}") from None
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise LayoutCheckError(f"GDS {path} has no cell {cell}")
        self.dbu = self.layout.dbu
        self._regions: dict[str, kdb.Region] = {}
        self._l2n = None

    def region(self, name: str) -> kdb.Region:
        """The merged, flattened shapes of a kit layer (drawing purpose); 'sd' is Activ without GatPoly."""
        if name not in self._regions:
            if name == "sd":
                reg = self.region("Activ") - self.region("GatPoly")
            else:
                li = self.layout.find_layer(*tech().layer(name))
                reg = kdb.Region() if li is None else kdb.Region(self.top.begin_shapes_rec(li))
            self._regions[name] = reg.merged()
        return self._regions[name]

    @property
    def l2n(self) -> kdb.LayoutToNetlist:
        if self._l2n is None:
            l2n = kdb.LayoutToNetlist(self.top.name, self.dbu)
            for name in CONDUCTORS:
                l2n.register(self.region(name), name)
                l2n.connect(self.region(name))
            for a, b in JOINS:
                l2n.connect(self.region(a), self.region(b))
            l2n.extract_netlist()
            self._l2n = l2n
        return self._l2n

    def net_at(self, layer: str, p: kdb.Point):
        """Cluster id of the net on `layer` at point p (dbu), or None where the layer has no shape."""
        net = self.l2n.probe_net(self.region(layer), kdb.DPoint(p.x * self.dbu, p.y * self.dbu))
        return None if net is None else net.cluster_id

    def port(self, text: str):
        """Cluster id of the net under the label `text` in the top cell (any metal's text purpose); raises when the
        label is missing, lies on no metal, or its copies lie on different nets."""
        nets = set()
        for metal in LABEL_METALS:
            li = self.layout.find_layer(*tech().layer(metal, "text"))
            if li is None:
                continue
            for shape in self.top.shapes(li).each():
                if shape.is_text() and shape.text_string == text:
                    p = shape.text_trans.disp
                    net = self.net_at(metal, kdb.Point(p.x, p.y))
                    if net is None:
                        raise LayoutCheckError(f"label {text} at {_xy(p, self.dbu)} lies on no {metal}")
                    nets.add(net)
        if not nets:
            raise LayoutCheckError(f"label {text} is missing from cell {self.top.name}")
        if len(nets) > 1:
            raise LayoutCheckError(f"label {text} lies on {len(nets)} different nets")
        return nets.pop()

    def gates(self) -> kdb.Region:
        return (self.region("GatPoly") & self.region("Activ")).merged()

    def mim_units(self) -> dict[tuple[int, int, str], list[Unit]]:
        """MIM arrays, keyed (w, h in dbu, cell): the units of one size placed by one cell (the cell that holds the
        unit's instance, or the top cell), so that two arrays of one unit size, such as an op-amp's Miller capacitor
        beside the integrator's array, stay apart. Each unit has (top net, bottom net) at its centre."""
        out: dict[tuple[int, int, str], list[Unit]] = {}
        li = self.layout.find_layer(*tech().layer("MIM"))
        if li is None:
            return out
        it = self.top.begin_shapes_rec(li)
        while not it.at_end():
            path = it.path()
            holder = path[-1].inst().parent_cell.name if path else self.top.name
            box = it.shape().polygon.transformed(it.trans()).bbox()
            c = box.center()
            out.setdefault((box.width(), box.height(), holder), []).append(
                Unit(box, (self.net_at("MIM", c), self.net_at("Metal5", c))))
            it.next()
        return out

    def mos_rows(self) -> list[list[Unit]]:
        """Fingers (gate regions) of each Activ polygon, in order along the row, each with (gate net, diffusion
        nets on its sides)."""
        gates = self.gates()
        rows = []
        for act in self.region("Activ").each():
            fingers = []
            for g in gates.interacting(kdb.Region(act)).each():
                box = g.bbox()
                sides = (kdb.Region(box).sized(2) & self.region("sd")).each()  # 2 dbu slivers either side
                diffs = {self.net_at("sd", s.bbox().center()) for s in sides}
                fingers.append(Unit(box, (self.net_at("GatPoly", box.center()), frozenset(diffs - {None}))))
            if fingers:
                along_x = act.bbox().width() >= act.bbox().height()
                fingers.sort(key=lambda u: (u.centre.x, u.centre.y) if along_x else (u.centre.y, u.centre.x))
                rows.append(fingers)
        return rows


# ------------------------------------------------------------------------------------------------- requirements

def _holes(taps: kdb.Region) -> kdb.Region:
    """The holes of the merged tap polygons, as filled polygons."""
    out = kdb.Region()
    for poly in taps.merged().each():
        for h in range(poly.holes()):
            out.insert(kdb.Polygon(list(poly.each_point_hole(h))))
    return out


def check_guard_ring(g: Gds) -> tuple[bool, str]:
    """Every MOS gate lies inside the hole of a closed tap ring of its type: ptap (P+ Activ in pSD, outside the
    n-well) round NMOS gates (outside the n-well), ntap (N+ Activ in the n-well) round PMOS gates (inside)."""
    gates, nwell, psd = g.gates(), g.region("NWell"), g.region("pSD")
    if gates.is_empty():
        return False, "no MOS gate in the cell"
    taps = g.region("Activ").not_interacting(gates)
    rings = {"ptap": _holes((taps & psd) - nwell), "ntap": _holes((taps - psd) & nwell)}
    pmos = gates.inside(nwell)
    nmos = gates - pmos
    bad = []
    for kind, mos, gs in (("ptap", "NMOS", nmos), ("ntap", "PMOS", pmos)):
        out = sorted((p.bbox().center() for p in gs.not_inside(rings[kind]).each()), key=lambda c: (c.x, c.y))
        if out:
            bad.append(f"{len(out)} of {gs.count()} {mos} gates in no closed {kind} ring, at "
                       + _few([_xy(c, g.dbu) for c in out], 3))
    if bad:
        return False, "; ".join(bad)
    return True, f"{nmos.count()} NMOS and {pmos.count()} PMOS gates inside closed rings"


def _grid(units: list[Unit], dbu: float) -> tuple[dict, int, int, int, int, int, int]:
    """Grid positions of units on a regular grid: ({(col, row): unit}, x0, y0, pitch_x, pitch_y, cols, rows)."""
    xs = sorted({u.centre.x for u in units})
    ys = sorted({u.centre.y for u in units})
    if len(xs) < 3 or len(ys) < 3:
        raise LayoutCheckError(f"MIM array of {len(units)} units has no inner position ({len(xs)} x {len(ys)})")
    px = min(b - a for a, b in zip(xs, xs[1:]))
    py = min(b - a for a, b in zip(ys, ys[1:]))
    pos = {}
    for u in units:
        c, r = (u.centre.x - xs[0]) / px, (u.centre.y - ys[0]) / py
        if abs(c - round(c)) > 1e-6 or abs(r - round(r)) > 1e-6:
            raise LayoutCheckError(f"MIM unit at {_xy(u.centre, dbu)} is off its array's grid")
        pos[(round(c), round(r))] = u
    cols, rows = round((xs[-1] - xs[0]) / px) + 1, round((ys[-1] - ys[0]) / py) + 1
    return pos, xs[0], ys[0], px, py, cols, rows


def check_mim_dummy_ring(g: Gds, fixed: str) -> tuple[bool, str]:
    """Each MIM array (Gds.mim_units) lies in a complete ring of dummies, both plates on the net labelled
    `fixed`; every active unit has a unit on each of its four sides."""
    dum = g.port(fixed)
    arrays = g.mim_units()
    if not arrays:
        return False, "no MIM unit in the cell"
    bad, active = [], 0
    for units in arrays.values():
        pos, x0, y0, px, py, cols, rows = _grid(units, g.dbu)

        def at(c, r):
            return kdb.Point(x0 + c * px, y0 + r * py)

        for c in range(cols):
            for r in range(rows):
                u = pos.get((c, r))
                dummy = u is not None and u.nets == (dum, dum)
                if c in (0, cols - 1) or r in (0, rows - 1):
                    if u is None:
                        bad.append(f"no dummy at {_xy(at(c, r), g.dbu)}")
                    elif not dummy:
                        bad.append(f"ring unit at {_xy(at(c, r), g.dbu)} has a plate off {fixed}")
                elif u is not None and not dummy:
                    active += 1
                    for side, (dc, dr) in (("left", (-1, 0)), ("right", (1, 0)), ("below", (0, -1)),
                                           ("above", (0, 1))):
                        if (c + dc, r + dr) not in pos:
                            bad.append(f"unit at {_xy(at(c, r), g.dbu)} has no unit {side}")
    if bad:
        return False, _few(bad)
    return True, f"{len(arrays)} arrays, {active} active units"


def check_row_end_dummies(g: Gds, label: str) -> tuple[bool, str]:
    """The first and last finger of every MOS row have their gate on the net labelled `label`."""
    net = g.port(label)
    rows = g.mos_rows()
    if not rows:
        return False, "no MOS row in the cell"
    bad = [f"row end finger at {_xy(row[i].centre, g.dbu)} has its gate off {label}"
           for row in rows for i in sorted({0, len(row) - 1}) if row[i].nets[0] != net]
    if bad:
        return False, _few(bad)
    return True, f"{len(rows)} rows, {sum(len(r) for r in rows)} fingers"


def centroid_offsets(g: Gds, rule: dict) -> dict[str, tuple[float, int]]:
    """Each group's (offset, units): its centroid's offset from its array's centre, the larger of |dx| and |dy| in
    unit pitches of that array (MIM: the units of the group's size; MOS: the group's row; the centre is the middle
    of all the array's units, dummies included)."""
    by = rule["by"]
    arrays = list(g.mim_units().values()) if by == "top" else g.mos_rows()
    out = {}
    for grp in rule["groups"]:
        net = g.port(grp)
        hits = [(k, u) for k, units in enumerate(arrays) for u in units
                if (net in u.nets[1] if by == "drain" else u.nets[0] == net)]
        if not hits:
            raise LayoutCheckError(f"group {grp} reaches no unit")
        if len({k for k, _ in hits}) > 1:
            raise LayoutCheckError(f"group {grp} has units in {len({k for k, _ in hits})} arrays")
        units = arrays[hits[0][0]]
        xs = sorted({u.centre.x for u in units})
        ys = sorted({u.centre.y for u in units})
        off = 0.0
        for vals, mine in ((xs, [u.centre.x for _, u in hits]), (ys, [u.centre.y for _, u in hits])):
            if len(vals) > 1:
                pitch = min(b - a for a, b in zip(vals, vals[1:]))
                off = max(off, abs(sum(mine) / len(mine) - (vals[0] + vals[-1]) / 2) / pitch)
        out[grp] = (off, len(hits))
    return out


def check_centroid(g: Gds, rule: dict) -> tuple[bool, str]:
    offsets = centroid_offsets(g, rule)
    tol = rule["tolerance_pitch"]
    text = ", ".join(f"{grp} {v:.3f} (n={n})" for grp, (v, n) in offsets.items())
    bad = [grp for grp, (v, _) in offsets.items() if v > tol + EPS]
    if bad:
        return False, f"{' '.join(bad)} past {tol} pitch: {text}"
    return True, f"offsets within {tol} pitch: {text}"


def _few(items: list[str], n: int = 4) -> str:
    """The first n items and a count of the rest."""
    more = f" and {len(items) - n} more" if len(items) > n else ""
    return "; ".join(items[:n]) + more


# ---------------------------------------------------------------------------------------------------------- run

def requirements(req: dict) -> list[tuple[str, callable]]:
    """(line name, check) for each requirement of one cell, in a fixed order."""
    out = []
    if req.get("guard_ring"):
        out.append(("guard_ring", check_guard_ring))
    if "mim_dummy_ring" in req:
        out.append(("dummy_ring", lambda g, v=req["mim_dummy_ring"]: check_mim_dummy_ring(g, v)))
    if "row_end_dummies" in req:
        out.append(("row_ends", lambda g, v=req["row_end_dummies"]: check_row_end_dummies(g, v)))
    for c in req.get("centroid", []):
        out.append((f"centroid {c['name']}", lambda g, c=c: check_centroid(g, c)))
    return out


def run(rules_path: Path, gds_dir: Path, cells: list[str] | None = None, out=None) -> int:
    """Check the cells (all of the rules file by default); print one line per cell and requirement to `out`
    (standard output by default); 0 when every requirement passes, else 1."""
    out = out or sys.stdout
    try:
        rules = load_rules(rules_path)
        unknown = [c for c in cells or [] if c not in rules]
        if unknown:
            raise LayoutCheckError(f"cell(s) {' '.join(unknown)} not in {rules_path}")
    except LayoutCheckError as err:
        print(f"layout-check: {err}", file=out)
        return 1
    failed = 0
    for cell in cells or list(rules):
        try:
            gds = Gds(Path(gds_dir) / f"{cell}.gds", cell)
        except LayoutCheckError as err:
            gds, why = None, str(err)
        for name, check in requirements(rules[cell]):
            if gds is None:
                ok, detail = False, why
            else:
                try:
                    ok, detail = check(gds)
                except LayoutCheckError as err:
                    ok, detail = False, f"cannot check: {err}"
                except Exception as err:  # a crash is a failure, printed, never a pass
                    ok, detail = False, f"cannot check: {type(err).__name__}: {err}"
            failed += not ok
            print(f"{cell:<16} {name:<16} {'pass' if ok else 'fail'}  ({detail})", file=out)
    print(f"layout-check: {'FAIL, ' + str(failed) + ' failed' if failed else 'PASS'}", file=out)
    return 1 if failed else 0


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m orctile.checks.layout_check", description=__doc__.splitlines()[0])
    p.add_argument("cells", nargs="*", help="cells to check (default: every cell of the rules file)")
    p.add_argument("--rules", type=Path, default=RULES)
    p.add_argument("--gds", type=Path, default=GDS_DIR, help="folder of CELL.gds files")
    args = p.parse_args(argv)
    return run(args.rules, args.gds, args.cells)


if __name__ == "__main__":
    sys.exit(main())
