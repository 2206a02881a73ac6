"""Matched MOS rows (orctile.devices.mos_row), diff_pair, current_mirror and guard_ring: shapes read back from the GDS,
placement, and the SPICE written from the same parameters."""
import klayout.db as kdb
import pytest

from orctile.devices.draw import new_layout
from orctile.devices.guard_ring import GuardRing
from orctile.devices.mos_row import MosRow
from orctile.primitives.current_mirror import CurrentMirror
from orctile.primitives.diff_pair import DiffPair
from orctile.primitives.guard_ring import GuardRingCell
from orctile.primitives.placement import centroid_offsets
from orctile.tech import tech


def build(gen, tmp_path):
    layout = new_layout()
    gen.cell(layout)
    path = tmp_path / f"{gen.name}.gds"
    layout.write(str(path))
    back = kdb.Layout()
    back.read(str(path))
    return back, back.top_cell()


def region(layout, cell, name, purpose="drawing"):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*tech().layer(name, purpose)))).merged()


def gate_regions(layout, cell):
    return (region(layout, cell, "GatPoly") & region(layout, cell, "Activ"))


def test_pair_places_both_sides_about_one_centroid():
    pair = DiffPair()
    assert pair.placement[0].count("1") == pair.placement[0].count("2") == 4
    offsets = centroid_offsets(pair.placement)
    assert offsets["1"] == offsets["2"] == (0.0, 0.0)


def test_pair_gds_has_every_finger_and_a_closed_ring(tmp_path):
    pair = DiffPair()
    layout, top = build(pair, tmp_path)
    gates = gate_regions(layout, top)
    assert gates.count() == 2 * 2 * pair.units_per_side + 2 * pair.dummies
    dbu = layout.dbu
    for g in gates.each():
        box = g.bbox()
        assert round(box.width() * dbu, 4) == pair.l_um and round(box.height() * dbu, 4) == pair.w_finger_um
    # ntap ring: N+ Activ (not pSD) in the n-well, one polygon with one hole round every gate
    ntap = (region(layout, top, "Activ") - region(layout, top, "pSD")) & region(layout, top, "NWell")
    rings = [p for p in ntap.each() if p.holes() == 1]
    assert len(rings) == 1
    hole = kdb.Region(kdb.Polygon(list(rings[0].each_point_hole(0))))
    assert (gates - hole).is_empty()


def test_pair_without_ring_has_a_tie_at_each_end(tmp_path):
    pair = DiffPair(guard_ring=False, name="pair_noring")
    layout, top = build(pair, tmp_path)
    ntap = (region(layout, top, "Activ") - region(layout, top, "pSD")) & region(layout, top, "NWell")
    assert ntap.count() == 2 and all(p.holes() == 0 for p in ntap.each())
    gates = gate_regions(layout, top).bbox()
    xs = sorted(p.bbox().center().x for p in ntap.each())
    assert xs[0] < gates.left and xs[1] > gates.right


def test_pair_spice_gives_each_side_its_width_and_shorts_the_dummies():
    text = DiffPair().spice()
    assert "D1 G1 S B sg13_hv_pmos w=24u l=1u ng=8 m=1" in text
    assert "D2 G2 S B sg13_hv_pmos w=24u l=1u ng=8 m=1" in text
    assert " S B S B sg13_hv_pmos w=6u l=1u ng=2 m=1" in text  # the two row-end dummies, off and shorted
    assert text.splitlines()[1] == ".subckt diff_pair D1 D2 G1 G2 S B"


def test_pair_labels_every_port(tmp_path):
    layout, top = build(DiffPair(), tmp_path)
    m2 = {s.text_string for s in top.shapes(layout.layer(*tech().layer("Metal2", "text"))).each()}
    m1 = {s.text_string for s in top.shapes(layout.layer(*tech().layer("Metal1", "text"))).each()}
    assert m2 == {"D1", "D2", "G1", "G2", "S"} and m1 == {"B"}


@pytest.mark.parametrize("ratios", [(1, 4), (1, 2, 4), (2, 3)])
def test_mirror_units_and_spice_follow_the_ratios(ratios):
    m = CurrentMirror(ratios=ratios)
    row = m.placement[0]
    assert [row.count(n) for n in ["IN"] + m.outputs] == list(ratios)
    for net, (dx, _) in centroid_offsets(m.placement).items():
        assert abs(dx) <= 0.5
    text = m.spice()
    for net, n in zip(["IN"] + m.outputs, ratios):
        assert f"{net} IN S B sg13_hv_nmos w={4 * n:g}u l=2u ng={2 * n} m=1" in text


def test_mirror_diode_joins_its_gate_and_drain_straps(tmp_path):
    m = CurrentMirror()
    layout, top = build(m, tmp_path)
    # one Metal3 piece: the diode's join between the IN gate strap above and the IN drain strap below
    m3 = region(layout, top, "Metal3")
    assert m3.count() == 1
    box = m3.bbox()
    pins = m.row.pins
    assert box.bottom * layout.dbu <= pins["IN"][3] and box.top * layout.dbu >= pins["IN"][1]


@pytest.mark.parametrize("ratios", [(4,), (1, 0), (1, 2.5)])
def test_mirror_with_bad_ratios_raises(ratios):
    with pytest.raises(ValueError):
        CurrentMirror(ratios=ratios)


def test_row_with_wrong_diffusion_count_or_strap_order_raises():
    with pytest.raises(ValueError, match="diffusion nets"):
        MosRow("nmos", 2.0, 0.45, ["G", "G"], ["S", "D"], ["G"], ["S", "D"])
    with pytest.raises(ValueError, match="strap order"):
        MosRow("nmos", 2.0, 0.45, ["G"], ["S", "D"], ["G"], ["S"])
    with pytest.raises(ValueError):
        MosRow("nmos", 2.0, 0.1, ["G"], ["S", "D"], ["G"], ["S", "D"])  # below the kit's HV length


def test_row_devices_merge_fingers_of_one_gate_and_one_diffusion_pair():
    row = MosRow("nmos", 1.0, 0.45, ["A", "A", "B", "B"], ["S", "X", "S", "Y", "S"], ["A", "B"], ["S", "X", "Y"])
    assert sorted(row.devices()) == [("X", "A", "S", 2), ("Y", "B", "S", 2)]


def test_guard_ring_is_one_closed_ring_with_contacts_on_all_sides(tmp_path):
    layout = new_layout()
    cell = layout.create_cell("ring")
    ring = GuardRing("ptap", (0.0, 0.0, 5.0, 3.0))
    ring.draw(cell)
    activ = region(layout, cell, "Activ")
    assert activ.count() == 1 and next(activ.each()).holes() == 1
    cont = region(layout, cell, "Cont")
    dbu = layout.dbu
    sides = {"left": kdb.Box(-1000, 0, 0, 3000), "right": kdb.Box(5000, 0, 6000, 3000),
             "bottom": kdb.Box(0, -1000, 5000, 0), "top": kdb.Box(0, 3000, 5000, 4000)}
    for name, box in sides.items():
        assert not (cont & kdb.Region(box)).is_empty(), name
    # contacts keep Cnt.b among themselves, corners included
    assert cont.space_check(round(tech().rule("Cnt.b") / dbu)).is_empty()
    assert (activ - region(layout, cell, "pSD")).is_empty()


@pytest.mark.parametrize("kind, inner", [("xtap", (0.0, 0.0, 5.0, 3.0)), ("ptap", (0.0, 0.0, 0.1, 3.0)),
                                         ("ntap", (0.0, 0.0, 5.0, 3.002))])
def test_guard_ring_with_bad_kind_hole_or_grid_raises(kind, inner):
    with pytest.raises(ValueError):
        GuardRing(kind, inner)


def test_guard_ring_cell_has_one_ring_of_each_kind(tmp_path):
    layout, top = build(GuardRingCell(), tmp_path)
    nwell = region(layout, top, "NWell")
    tap = region(layout, top, "Activ").not_interacting(gate_regions(layout, top))
    ntap = (tap - region(layout, top, "pSD")) & nwell
    ptap = (tap & region(layout, top, "pSD")) - nwell
    assert [p.holes() for p in ntap.each()] == [1] and [p.holes() for p in ptap.each()] == [1]
