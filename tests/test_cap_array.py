"""Capacitor array (orctile.primitives.cap_array) and its placement (orctile.primitives.placement): common
centroid, the dummy ring, the drawn GDS and the SPICE subcircuit, for the integrator's unit array and trim
sub-array (architecture sections 4.2 and 5.3)."""
import klayout.db as kdb
import pytest

from orctile import cli
from orctile.design import sizing
from orctile.devices.draw import new_layout
from orctile.devices.mim import MimUnit
from orctile.primitives import cap_array
from orctile.primitives.placement import (
    DUMMY,
    SPARE,
    PlacementError,
    centroid_offsets,
    check_centroids,
    choose_grid,
    common_centroid,
    ring_is_complete,
    with_dummy_ring,
)
from orctile.tech import tech


def _count(grid):
    out = {}
    for row in grid:
        for x in row:
            out[x] = out.get(x, 0) + 1
    return out


# ------------------------------------------------------------------------------------------------- placement

@pytest.mark.parametrize("counts", [sizing.array_groups(), sizing.trim_groups(), {"A": 9, "B": 4},
                                    {"A": 1, "B": 2, "C": 4, "D": 8}, {"A": 3, "B": 5, "C": 7}])
def test_every_group_centroid_within_half_a_pitch(counts):
    rows, cols = choose_grid(counts, aspect=1.5)
    grid = common_centroid(counts, rows, cols)
    worst = check_centroids(grid)
    assert set(worst) == set(counts)
    assert all(v <= 0.25 for v in worst.values())  # the placement's own target, tighter than the check
    drawn = _count(grid)
    assert {g: drawn[g] for g in counts} == counts
    assert drawn.get(SPARE, 0) == rows * cols - sum(counts.values())


def _column_grid(ones):
    """11 rows x 3 columns; group A in every row, at x = +1 in `ones` rows and x = 0 in the rest."""
    grid = [[DUMMY, "A", DUMMY] for _ in range(11)]
    for r in range(ones):
        grid[r] = [DUMMY, DUMMY, "A"]
    return grid


def test_centroid_just_within_half_pitch_passes():
    assert check_centroids(_column_grid(5))["A"] == pytest.approx(5 / 11)


def test_centroid_just_past_half_pitch_fails():
    assert centroid_offsets(_column_grid(6))["A"] == pytest.approx((6 / 11, 0.0))
    with pytest.raises(PlacementError, match="A 0.545"):
        check_centroids(_column_grid(6))


@pytest.mark.parametrize("off", ["A", "B"])
def test_the_group_off_centre_is_named_whichever_it_is(off):
    # two unequal groups; the one pushed right is reported, the other passes
    if off == "A":
        grid = [[DUMMY, "A", "B", "A"], [DUMMY, "B", "B", "A"]]
    else:
        grid = [[DUMMY, "B", "A", "B"], [DUMMY, "A", "A", "B"]]
    with pytest.raises(PlacementError) as err:
        check_centroids(grid)
    assert f"{off} " in str(err.value) and ({"A", "B"} - {off}).pop() + " " not in str(err.value)


def test_unequal_groups_in_both_orders_place_alike():
    ab = common_centroid({"A": 9, "B": 4}, 4, 4)
    ba = common_centroid({"B": 4, "A": 9}, 4, 4)
    assert _count(ab) == _count(ba)
    for grid in (ab, ba):
        worst = check_centroids(grid)
        assert worst["A"] <= 0.25 and worst["B"] == 0.0  # B even: exact point symmetry


def test_odd_unit_of_the_smallest_group_takes_the_centre():
    grid = common_centroid({"A": 1, "B": 8}, 3, 3)
    assert grid[1][1] == "A" and centroid_offsets(grid)["A"] == (0.0, 0.0)


def test_each_group_spreads_over_the_rings():
    # 24 units of A and 24 of B on 7 x 7: both groups in the inner ring and in the outer ring
    grid = common_centroid({"A": 24, "B": 24}, 7, 7)
    inner = {grid[r][c] for r in (2, 3, 4) for c in (2, 3, 4)}
    outer = {grid[r][c] for r in range(7) for c in range(7) if r in (0, 6) or c in (0, 6)}
    assert {"A", "B"} <= inner and {"A", "B"} <= outer


@pytest.mark.parametrize("counts, rows, cols", [({"A": 10}, 3, 3), ({"A": 0}, 3, 3), ({DUMMY: 2}, 2, 2),
                                                 ({}, 2, 2), ({"A": 2.0}, 2, 2)])
def test_bad_counts_or_a_grid_too_small_raise(counts, rows, cols):
    with pytest.raises(PlacementError):
        common_centroid(counts, rows, cols)


def test_garbled_grid_raises():
    with pytest.raises(PlacementError):
        centroid_offsets([["A", "B"], ["A"]])
    with pytest.raises(PlacementError):
        centroid_offsets([])


# ------------------------------------------------------------------------------------------------- dummy ring

@pytest.mark.parametrize("rows, cols", [(3, 5), (5, 3), (7, 7), (4, 6), (8, 6), (2, 2)])
def test_dummy_ring_is_complete_for_odd_and_even_sizes(rows, cols):
    counts = {"A": rows * cols - 1}
    ringed = with_dummy_ring(common_centroid(counts, rows, cols))
    assert len(ringed) == rows + 2 and all(len(r) == cols + 2 for r in ringed)
    assert ring_is_complete(ringed)
    assert SPARE not in _count(ringed)  # free cells are drawn as dummies
    assert _count(ringed)[DUMMY] == 2 * (rows + cols) + 4 + 1


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_a_ring_missing_one_dummy_on_any_side_is_not_complete(side):
    ringed = with_dummy_ring(common_centroid({"A": 8}, 3, 3))
    r, c = {"bottom": (0, 2), "top": (4, 2), "left": (2, 0), "right": (2, 4)}[side]
    ringed[r][c] = "A"
    assert not ring_is_complete(ringed)


# ------------------------------------------------------------------------------------------------- drawn cell

@pytest.fixture(scope="module")
def integrator_array(tmp_path_factory):
    gen = cli.CELLS["cap_array"]()
    layout = new_layout()
    gen.cell(layout)
    path = tmp_path_factory.mktemp("cap") / "cap_array.gds"
    layout.write(str(path))
    back = kdb.Layout()
    back.read(str(path))
    return gen, back


def test_integrator_counts_come_from_sizing(integrator_array):
    gen, _ = integrator_array
    assert gen.main.groups == {"CS": 9, "CF": 4, "CI": 11, "CC": sizing.cc_units()}
    assert gen.trim.groups == {"CSF": 4, "CT0": 1, "CT1": 2, "CT2": 4}
    assert gen.trim.unit_ff * sizing.SUBUNITS_PER_UNIT == gen.main.unit_ff
    for a in (gen.main, gen.trim):
        assert ring_is_complete(a.placement)
        units = a.units()
        assert {g: units[g] for g in a.groups} == a.groups


def test_gds_holds_one_mim_per_placed_cell_and_every_port_label(integrator_array):
    gen, layout = integrator_array
    top = layout.top_cell()
    assert top.name == "cap_array"
    mim = kdb.Region(top.begin_shapes_rec(layout.layer(*tech().layer("MIM")))).merged()
    cells = sum(len(a.placement) * len(a.placement[0]) for a in (gen.main, gen.trim))
    assert mim.count() == cells
    sides = sorted({round(p.bbox().width() * layout.dbu, 3) for p in mim.each()})
    assert sides == sorted({gen.main.unit.w, gen.trim.unit.w})
    texts = {s.text_string for s in top.shapes(layout.layer(*tech().layer("Metal2", "text"))).each()}
    assert texts == set(gen.ports)


def test_no_wire_runs_under_or_over_another_plate(integrator_array):
    # no Metal2 or Metal3 under any bottom plate (Metal5 round a MIM); Metal4 only in a plate's margin, outside the
    # MIM, where a bottom plate's own Via4 lands
    _, layout = integrator_array
    top = layout.top_cell()

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*tech().layer(name)))).merged()

    mim = region("MIM")
    plates = region("Metal5").interacting(mim)
    for metal in ("Metal2", "Metal3"):
        assert (region(metal) & plates).is_empty(), metal
    assert (region("Metal4") & mim).is_empty()


@pytest.mark.parametrize("width, run, rule", [
    (0.39, 5.0, "Mn.b"), (0.391, 1.0, "Mn.b"), (0.391, 1.001, "Mn.e"), (5.0, 0.62, "Mn.b"),
    (10.0, 20.0, "Mn.e"), (10.001, 10.0, "Mn.e"), (10.001, 10.001, "Mn.f")])
def test_metal_space_takes_the_wide_line_rule_just_past_each_width_and_run(width, run, rule):
    assert cap_array.metal_space(width, run) == tech().rule(rule)


def test_facing_plates_of_adjacent_rows_keep_the_wide_metal_space(integrator_array):
    # the trim array's 12.5 fF plates are 4.035 um square, so Mn.e (0.24 um) and not Mn.b (0.21 um) holds them
    _, layout = integrator_array
    top = layout.top_cell()

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*tech().layer(name)))).merged()

    plates = [p.bbox() for p in region("Metal5").interacting(region("MIM")).each()]
    d = layout.dbu
    rules = set()
    pairs = 0
    for a in plates:
        for b in plates:
            run = (min(a.right, b.right) - max(a.left, b.left)) * d
            gap = (b.bottom - a.top) * d
            if run > 0 and 0 < gap < 2.0:
                pairs += 1
                wider = max(min(a.width(), a.height()), min(b.width(), b.height())) * d  # the wider line's width
                space = cap_array.metal_space(wider, run)
                rules.add(space)
                assert gap >= space - 1e-9, (a, b)
    assert pairs > 0 and tech().rule("Mn.e") in rules


def test_large_units_rows_keep_the_space_of_lines_over_ten_um():
    s = cap_array._Slot(MimUnit.for_ff(1000.0), 3)
    assert s.unit.l + 2 * s.c > tech().rule("Mn.f_w")
    assert s.height - (s.unit.l + 2 * s.c) == pytest.approx(tech().rule("Mn.f"))


def test_spice_has_one_line_per_group_with_its_count(integrator_array):
    gen, _ = integrator_array
    text = gen.spice()
    assert text.startswith("* generated by orctile.primitives.cap_array")
    head = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert head.split()[2:] == gen.ports
    for a in (gen.main, gen.trim):
        for g, n in a.groups.items():
            assert f"XC{g} {g}_TOP {g}_BOT cap_cmim w={a.unit.w:g}u l={a.unit.l:g}u m={n}" in text


def test_cc_is_cs_plus_ci_plus_the_given_cp():
    assert sizing.cc_units(0.0) == 21 and sizing.cc_units(200.0) == 23 and sizing.cc_units(149.0) == 22
    with pytest.raises(sizing.SizingError):
        sizing.cc_units(-1.0)
