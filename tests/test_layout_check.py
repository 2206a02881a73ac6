"""The project's own layout check (orctile.checks.layout_check): guard rings, MIM dummy rings, row-end dummies and
common centroids, on small GDS files drawn here; and missing or garbled inputs, which must fail."""
import io

import klayout.db as kdb
import pytest

from orctile import cli
from orctile.checks import layout_check
from orctile.devices.draw import dbu, label_box, new_layout, rect
from orctile.devices.guard_ring import GuardRing
from orctile.devices.mos_row import MosRow, label_pins
from orctile.primitives.cap_array import CapArray
from orctile.primitives.current_mirror import CurrentMirror
from orctile.primitives.diff_pair import DiffPair
from orctile.tech import tech

D = "DUM"


def check(tmp_path, rules: str, *cells: str) -> tuple[int, str]:
    """Run the check on tmp_path/CELL.gds with `rules` as the rules file; (exit code, printed text)."""
    path = tmp_path / "rules.toml"
    path.write_text(rules)
    buf = io.StringIO()
    rc = layout_check.run(path, tmp_path, list(cells) or None, out=buf)
    return rc, buf.getvalue()


def line(text: str, cell: str, req: str) -> str:
    hits = [x for x in text.splitlines() if x.split()[:len(req.split()) + 1] == [cell] + req.split()]
    assert len(hits) == 1, text
    return hits[0]


def write(layout: kdb.Layout, tmp_path, name: str) -> None:
    layout.write(str(tmp_path / f"{name}.gds"))


def write_gen(gen, tmp_path) -> None:
    layout = new_layout()
    gen.cell(layout)
    write(layout, tmp_path, gen.name)


# ------------------------------------------------------------------------------------------------ guard rings

RING_INNER = (-1.0, -1.0, 3.0, 2.0)


def mos_in_ring(kind: str, ring: str, gap_um: float, refill: bool = False) -> kdb.Layout:
    """One 2 x 0.4 um gate of `kind` in a GuardRing of `ring`, with a gap of gap_um cut across the ring's right
    side (and filled again by an abutting rectangle when refill)."""
    layout = new_layout()
    cell = layout.create_cell("ring")
    rect(cell, "Activ", 0, 0, 2.0, 1.0)
    rect(cell, "GatPoly", 0.8, -0.3, 1.2, 1.3)
    if kind == "pmos":
        rect(cell, "pSD", -0.3, -0.3, 2.3, 1.3)
        if ring == "ptap":  # the device's own n-well, inside the ring's hole
            rect(cell, "NWell", -0.6, -0.6, 2.6, 1.6)
    r = GuardRing(ring, RING_INNER)
    r.draw(cell)
    if gap_um:
        x1, x2, y = RING_INNER[2], RING_INNER[2] + r.width, 0.5
        li = layout.layer(*tech().layer("Activ"))
        cut = kdb.Region(cell.shapes(li)) - kdb.Region(kdb.Box(dbu(x1), dbu(y), dbu(x2), dbu(y + gap_um)))
        cell.shapes(li).clear()
        cell.shapes(li).insert(cut)
        if refill:
            rect(cell, "Activ", x1, y, x2, y + gap_um)
    return layout


@pytest.mark.parametrize("kind,ring", [("nmos", "ptap"), ("pmos", "ntap")])
def test_ring_just_closed_passes(tmp_path, kind, ring):
    write(mos_in_ring(kind, ring, 0.005, refill=True), tmp_path, "ring")
    rc, out = check(tmp_path, "[ring]\nguard_ring = true\n")
    assert rc == 0 and "pass" in line(out, "ring", "guard_ring"), out


@pytest.mark.parametrize("kind,ring", [("nmos", "ptap"), ("pmos", "ntap")])
def test_ring_with_one_grid_pitch_gap_fails(tmp_path, kind, ring):
    write(mos_in_ring(kind, ring, tech().grid), tmp_path, "ring")
    rc, out = check(tmp_path, "[ring]\nguard_ring = true\n")
    text = line(out, "ring", "guard_ring")
    assert rc == 1 and "fail" in text and f"no closed {ring} ring" in text and "(1.000, 0.500) um" in text, out


def test_pmos_in_a_ptap_ring_fails(tmp_path):
    write(mos_in_ring("pmos", "ptap", 0), tmp_path, "ring")
    rc, out = check(tmp_path, "[ring]\nguard_ring = true\n")
    assert rc == 1 and "1 of 1 PMOS gates in no closed ntap ring" in line(out, "ring", "guard_ring"), out


def test_cell_without_gates_fails_the_guard_ring(tmp_path):
    layout = new_layout()
    rect(layout.create_cell("empty"), "Metal1", 0, 0, 1, 1)
    write(layout, tmp_path, "empty")
    rc, out = check(tmp_path, "[empty]\nguard_ring = true\n")
    assert rc == 1 and "no MOS gate" in out


PAIR_RULES = """[diff_pair]
guard_ring = true
row_end_dummies = "B"
[[diff_pair.centroid]]
name = "gates"
by = "gate"
groups = ["G1", "G2"]
tolerance_pitch = 0.5
"""


@pytest.mark.parametrize("gen", [DiffPair("pmos", 3.0, 1.0, 4, 1, False, "diff_pair"),
                                 CurrentMirror("nmos", 2.0, 2.0, (1, 2, 4), 1, False, "diff_pair")])
def test_ties_instead_of_a_ring_fail_only_the_guard_ring(tmp_path, gen):
    """The planted fault: a tie at each row end instead of the ring; the other requirements still pass."""
    write_gen(gen, tmp_path)
    rules = PAIR_RULES if isinstance(gen, DiffPair) else PAIR_RULES.replace('"G1", "G2"', '"IN"')
    rc, out = check(tmp_path, rules)
    assert rc == 1 and " fail " in line(out, "diff_pair", "guard_ring"), out
    assert " pass " in line(out, "diff_pair", "row_ends") and " pass " in line(out, "diff_pair", "centroid gates")


# ---------------------------------------------------------------------------------------------- MIM dummies

def mim_array(tmp_path, placement: list[str], groups: dict, delete: tuple[int, int] | None = None) -> None:
    """cap_array's generator on a given placement (rows as strings, top row first, '.' a dummy); `delete` (col,
    row from the lower left) removes that unit. Written as tmp_path/arr.gds, top cell 'arr'."""
    arr = CapArray(groups, name="arr")
    arr.placement = [[D if ch == "." else ch for ch in row] for row in reversed(placement)]
    layout = new_layout()
    cell = arr.cell(layout)
    if delete is not None:
        insts = list(cell.each_inst())
        xs = sorted({i.bbox().center().x for i in insts})
        ys = sorted({i.bbox().center().y for i in insts})
        hit = [i for i in insts if (xs.index(i.bbox().center().x), ys.index(i.bbox().center().y)) == delete]
        assert len(hit) == 1
        hit[0].delete()
    write(layout, tmp_path, "arr")


DUMMY_RULES = '[arr]\nmim_dummy_ring = "DUM"\n'


def test_complete_dummy_ring_passes(tmp_path):
    mim_array(tmp_path, ["...", ".A.", "..."], {"A": 1})
    rc, out = check(tmp_path, DUMMY_RULES)
    assert rc == 0 and "pass  (1 arrays, 1 active units)" in line(out, "arr", "dummy_ring"), out


@pytest.mark.parametrize("side,pos", [("left", (0, 1)), ("right", (2, 1)), ("below", (1, 0)), ("above", (1, 2))])
def test_missing_dummy_on_each_side_fails(tmp_path, side, pos):
    mim_array(tmp_path, ["...", ".A.", "..."], {"A": 1}, delete=pos)
    rc, out = check(tmp_path, DUMMY_RULES)
    text = line(out, "arr", "dummy_ring")
    assert rc == 1 and "fail" in text and f"has no unit {side}" in text and "no dummy at" in text, out


def test_missing_corner_dummy_fails(tmp_path):
    mim_array(tmp_path, ["...", ".A.", "..."], {"A": 1}, delete=(2, 2))
    rc, out = check(tmp_path, DUMMY_RULES)
    assert rc == 1 and "no dummy at" in line(out, "arr", "dummy_ring"), out


def test_active_unit_on_the_ring_fails(tmp_path):
    mim_array(tmp_path, ["....", ".A.A", "...."], {"A": 2})
    rc, out = check(tmp_path, DUMMY_RULES)
    assert rc == 1 and "has a plate off DUM" in line(out, "arr", "dummy_ring"), out


# --------------------------------------------------------------------------------------------------- centroids

def centroid_rules(groups, tol, by="top", cell="arr"):
    names = ", ".join(f'"{g}"' for g in groups)
    return f'[[{cell}.centroid]]\nname = "c"\nby = "{by}"\ngroups = [{names}]\ntolerance_pitch = {tol}\n'


# A 2 x 3 inner grid in its ring: A in the left column (centroid 1 pitch left of the centre, a hand calculation: columns 1
# against the centre 2 of columns 0..4), B in the other two (2.5 against 2: 0.5 pitch right); rows centred.
AB = [".....", ".ABB.", ".ABB.", "....."]


def test_mim_centroid_offsets_match_a_hand_calculation(tmp_path):
    mim_array(tmp_path, AB, {"A": 2, "B": 4})
    g = layout_check.Gds(tmp_path / "arr.gds", "arr")
    rule = layout_check.load_rules_text(centroid_rules(["A_TOP", "B_TOP"], 0.5))["arr"]["centroid"][0]
    assert layout_check.centroid_offsets(g, rule) == {"A_TOP": (1.0, 2), "B_TOP": (0.5, 4)}


@pytest.mark.parametrize("tol,rc", [(0.99, 1), (1.0, 0)])
def test_mim_centroid_just_past_fails_just_within_passes(tmp_path, tol, rc):
    mim_array(tmp_path, AB, {"A": 2, "B": 4})
    got, out = check(tmp_path, centroid_rules(["A_TOP", "B_TOP"], tol))
    assert got == rc and ("pass" if rc == 0 else "fail") in line(out, "arr", "centroid c"), out


@pytest.mark.parametrize("placement", [AB, [row[::-1] for row in AB]])
@pytest.mark.parametrize("groups", [["A_TOP", "B_TOP"], ["B_TOP", "A_TOP"]])
def test_mim_unequal_groups_in_both_orders(tmp_path, placement, groups):
    mim_array(tmp_path, placement, {"A": 2, "B": 4})
    rc, out = check(tmp_path, centroid_rules(groups, 0.75))
    text = line(out, "arr", "centroid c")
    assert rc == 1 and "fail  (A_TOP past 0.75 pitch" in text and "B_TOP 0.500 (n=4)" in text, out


def mos_row(tmp_path, gates: list[str], diffs: list[str] | None = None) -> None:
    """A PMOS row in its ntap ring with the given gate nets (and diffusion nets), labelled; tmp_path/row.gds."""
    diffs = diffs or ["S"] * (len(gates) + 1)
    gate_nets = list(dict.fromkeys(gates))
    diff_nets = list(dict.fromkeys(diffs))
    row = MosRow("pmos", 2.0, 1.0, gates, diffs, gate_order=gate_nets, diff_order=diff_nets, bulk="B")
    layout = new_layout()
    cell = layout.create_cell("row")
    label_pins(cell, row, row.draw(cell), list(dict.fromkeys(gate_nets + diff_nets)))
    write(layout, tmp_path, "row")


# Fingers 0..7, centre 3.5: G1 at 1, 2 (1.5: 2 pitches off), G2 at 3..6 (4.5: 1 pitch off)
G12 = ["B", "G1", "G1", "G2", "G2", "G2", "G2", "B"]


@pytest.mark.parametrize("gates", [G12, G12[::-1]])
@pytest.mark.parametrize("groups", [["G1", "G2"], ["G2", "G1"]])
def test_mos_unequal_groups_in_both_orders(tmp_path, gates, groups):
    mos_row(tmp_path, gates)
    rc, out = check(tmp_path, centroid_rules(groups, 1.5, "gate", "row"))
    text = line(out, "row", "centroid c")
    assert rc == 1 and "fail  (G1 past 1.5 pitch" in text and "G1 2.000 (n=2)" in text, out
    assert "G2 1.000 (n=4)" in text


@pytest.mark.parametrize("tol,rc", [(0.99, 1), (1.0, 0)])
def test_mos_drain_centroid_just_past_fails_just_within_passes(tmp_path, tol, rc):
    # fingers 1, 2 share drain D1 (centroid 1.5), 3, 4 share D2 (3.5); fingers 0..5 about 2.5: 1 pitch each
    mos_row(tmp_path, ["B", "G", "G", "G", "G", "B"], ["S", "S", "D1", "S", "D2", "S", "S"])
    got, out = check(tmp_path, centroid_rules(["D1", "D2"], tol, "drain", "row"))
    text = line(out, "row", "centroid c")
    assert got == rc and "D1 1.000 (n=2), D2 1.000 (n=2)" in text, out


def test_row_end_dummies(tmp_path):
    mos_row(tmp_path, G12)
    assert check(tmp_path, '[row]\nrow_end_dummies = "B"\n')[0] == 0
    mos_row(tmp_path, ["B", "G1", "G1", "G2", "G2", "G2", "G2", "G1"])
    rc, out = check(tmp_path, '[row]\nrow_end_dummies = "B"\n')
    assert rc == 1 and "has its gate off B" in line(out, "row", "row_ends"), out


# ---------------------------------------------------------------------------------- the committed rules file

def test_committed_rules_pass_on_the_generated_cells(generated_gds):
    rules = layout_check.load_rules(layout_check.RULES)
    assert {"cap_array", "diff_pair", "current_mirror", "guard_ring"} <= set(rules)
    assert set(rules) <= set(cli.CELLS)  # the session's GDS holds every cell the CLI writes
    buf = io.StringIO()
    assert layout_check.run(layout_check.RULES, generated_gds, out=buf) == 0, buf.getvalue()
    # one line per cell and requirement: guard_ring, mim_dummy_ring, row_end_dummies and each centroid table
    lines = sum(("guard_ring" in r) + ("mim_dummy_ring" in r) + ("row_end_dummies" in r) + len(r.get("centroid", []))
                for r in rules.values())
    assert buf.getvalue().count(" pass ") == lines


# ------------------------------------------------------------------------------------ missing and garbled input

def test_missing_gds_fails(tmp_path):
    rc, out = check(tmp_path, "[nothing]\nguard_ring = true\n")
    assert rc == 1 and "nothing.gds is missing" in line(out, "nothing", "guard_ring")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "junk.gds").write_bytes(b"not a GDS file")
    rc, out = check(tmp_path, "[junk]\nguard_ring = true\n")
    assert rc == 1 and "cannot be read" in line(out, "junk", "guard_ring")


def test_missing_cell_fails(tmp_path):
    write(mos_in_ring("nmos", "ptap", 0), tmp_path, "ring")
    (tmp_path / "ring.gds").rename(tmp_path / "other.gds")
    rc, out = check(tmp_path, "[other]\nguard_ring = true\n")
    assert rc == 1 and "has no cell other" in out


def test_missing_label_fails(tmp_path):
    mim_array(tmp_path, ["...", ".A.", "..."], {"A": 1})
    rc, out = check(tmp_path, '[arr]\nmim_dummy_ring = "FIXED"\n' + centroid_rules(["A_TOP", "Z_TOP"], 0.5))
    assert rc == 1 and "label FIXED is missing" in line(out, "arr", "dummy_ring")
    assert "label Z_TOP is missing" in line(out, "arr", "centroid c")


@pytest.mark.parametrize("rules,says", [
    ("[arr\nguard_ring = true\n", "is not TOML"),
    ("", "lists no cells"),
    ("guard_ring = true\n", "must be a table"),
    ("[arr]\n", "has no requirement"),
    ("[arr]\nguard_ring = false\n", "has no requirement"),
    ("[arr]\nguard_rings = true\n", "unknown key 'guard_rings'"),
    ("[arr]\nguard_ring = \"yes\"\n", "guard_ring must be true or false"),
    ("[arr]\nmim_dummy_ring = 1\n", "mim_dummy_ring must name a label"),
    ("[arr]\ncentroid = 1\n", "centroid must be an array of tables"),
    (centroid_rules(["A_TOP"], '"0.5"'), "tolerance_pitch has the wrong type"),
    (centroid_rules(["A_TOP"], 0), "tolerance_pitch must be positive"),
    (centroid_rules(["A_TOP"], 0.5, by="bottom"), "none of top, gate, drain"),
    (centroid_rules([], 0.5), "groups must be distinct label names"),
    (centroid_rules(["A_TOP"], 0.5) + "unit = 1\n", "must have exactly the keys"),
])
def test_garbled_rules_fail(tmp_path, rules, says):
    mim_array(tmp_path, ["...", ".A.", "..."], {"A": 1})
    rc, out = check(tmp_path, rules)
    assert rc == 1 and says in out and " pass " not in out, out


def test_missing_rules_file_fails(tmp_path, capsys):
    assert layout_check.main(["--rules", str(tmp_path / "none.toml"), "--gds", str(tmp_path)]) == 1
    assert "none.toml is missing" in capsys.readouterr().out


def test_cell_not_in_rules_fails(tmp_path):
    rc, out = check(tmp_path, "[arr]\nguard_ring = true\n", "elsewhere")
    assert rc == 1 and "elsewhere not in" in out
