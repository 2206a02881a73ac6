"""The grid router (orctile.route.router) and via stacks (orctile.route.via_stack): nets of two and more pins, a net
walled in, wrong-way and via costs, the route report against a hand count, and the stacks' enclosures against the
kit's rule values."""
import klayout.db as kdb
import pytest

from orctile.devices.draw import new_layout, rect
from orctile.devices.via import via_rules
from orctile.primitives.diff_pair import DiffPair
from orctile.route.router import Pin, RouteError, Router, pins_of
from orctile.route import via_stack
from orctile.route.via_stack import (METALS, ViaStack, cuts_for_current, dc_current_limit, landing,
                                     lef_dc_current_limit, min_area)
from orctile.tech import KitError, tech


def cell_with(*shapes):
    layout = new_layout()
    top = layout.create_cell("t")
    for layer, box in shapes:
        rect(top, layer, *box)
    return layout, top


def region_of(shapes, layer):
    r = kdb.Region()
    for lay, b in shapes:
        if lay == layer:
            r.insert(kdb.Box(*(round(v * 1000) for v in b)))
    return r.merged()


def test_two_pin_net_in_a_straight_line_has_no_via_and_its_length():
    # pins on Metal2 on one horizontal line, 12 um apart: a straight Metal2 run, no via
    a, b = (0.0, 0.0, 0.6, 0.4), (12.0, 0.0, 12.6, 0.4)
    _, top = cell_with(("Metal2", a), ("Metal2", b))
    r = Router(top, [Pin("N", "a", "Metal2", a), Pin("N", "b", "Metal2", b)], area=(-3, -3, 16, 3))
    route = r.route()["N"]
    assert route.vias == {} and route.layers == {"Metal2"}
    # hand count: the nodes nearest each pin's centre lie on the grid; the run between them plus two connectors
    assert 10.8 <= route.length_um <= 12.6


def test_a_narrow_strap_is_reached_by_a_via_not_widened():
    # a 0.29 um Metal2 strap (under Mn.e_w): the router lands a Via2 inside it and draws no Metal2 over it
    a, b = (0.0, 0.0, 6.0, 0.29), (20.0, 0.0, 26.0, 0.29)
    _, top = cell_with(("Metal2", a), ("Metal2", b))
    route = Router(top, [Pin("N", "a", "Metal2", a), Pin("N", "b", "Metal2", b)]).route()["N"]
    assert route.vias.get("Via2", 0) >= 2
    m2 = region_of(route.shapes, "Metal2")
    for pin in (a, b):
        assert (m2 & kdb.Region(kdb.Box(*(round(v * 1000) for v in pin)).enlarged(300, 300))).is_empty()


def test_multi_pin_net_joins_every_pin():
    boxes = [(0.0, 0.0, 0.6, 0.29), (10.0, 8.0, 10.6, 8.29), (20.0, 0.0, 20.6, 0.29), (10.0, -8.0, 10.6, -7.71)]
    _, top = cell_with(*[("Metal2", b) for b in boxes])
    r = Router(top, [Pin("N", f"p{i}", "Metal2", b) for i, b in enumerate(boxes)])
    route = r.route()["N"]
    union = kdb.Region()
    for lay, b in route.shapes:
        union.insert(kdb.Box(*(round(v * 1000) for v in b)))
    for b in boxes:
        union.insert(kdb.Box(*(round(v * 1000) for v in b)))
    assert union.merged().count() == 1  # one piece: every pin reached


def test_two_nets_cross_without_touching():
    h1, h2 = (0.0, 5.0, 0.6, 5.29), (20.0, 5.0, 20.6, 5.29)
    v1, v2 = (10.0, -5.0, 10.29, -4.4), (10.0, 15.0, 10.29, 15.6)
    _, top = cell_with(("Metal2", h1), ("Metal2", h2), ("Metal3", v1), ("Metal3", v2))
    pins = [Pin("H", "h1", "Metal2", h1), Pin("H", "h2", "Metal2", h2), Pin("V", "v1", "Metal3", v1),
            Pin("V", "v2", "Metal3", v2)]
    routes = Router(top, pins).route()
    for layer in ("Metal2", "Metal3", "Metal4"):
        a, b = region_of(routes["H"].shapes, layer), region_of(routes["V"].shapes, layer)
        assert (a & b).is_empty() and a.interacting(b).is_empty(), layer


def test_net_walled_in_on_every_side_raises_naming_it():
    inner = (0.0, 0.0, 0.6, 0.29)
    # a closed box of wide shapes round the pin on every routing layer
    walls = []
    for layer in ("Metal2", "Metal3", "Metal4"):
        walls += [(layer, (-4, -4, 4, -3)), (layer, (-4, 3, 4, 4)), (layer, (-4, -4, -3, 4)), (layer, (3, -4, 4, 4))]
    _, top = cell_with(("Metal2", inner), ("Metal2", (20.0, 0.0, 20.6, 0.29)), *walls)
    pins = [Pin("N", "inside", "Metal2", inner), Pin("N", "outside", "Metal2", (20.0, 0.0, 20.6, 0.29))]
    with pytest.raises(RouteError, match="net N: pin.*left apart"):
        Router(top, pins, max_passes=2).route()
    assert top.layout().layer(*tech().layer("Metal2")) is not None


def test_failed_route_draws_nothing():
    inner = (0.0, 0.0, 0.6, 0.29)
    walls = [(layer, box) for layer in ("Metal2", "Metal3", "Metal4")
             for box in ((-4, -4, 4, -3), (-4, 3, 4, 4), (-4, -4, -3, 4), (3, -4, 4, 4))]
    layout, top = cell_with(("Metal2", inner), ("Metal2", (20.0, 0.0, 20.6, 0.29)), *walls)
    before = sum(1 for _ in top.each_shape(layout.layer(*tech().layer("Metal2"))))
    with pytest.raises(RouteError):
        Router(top, [Pin("N", "a", "Metal2", inner), Pin("N", "b", "Metal2", (20.0, 0.0, 20.6, 0.29))]).route()
    assert sum(1 for _ in top.each_shape(layout.layer(*tech().layer("Metal2")))) == before


@pytest.mark.parametrize("wrong_way, vias", [(4.0, 2), (1.0, 0)])
def test_wrong_way_cost_moves_a_vertical_run_to_metal3(wrong_way, vias):
    a, b = (0.0, 0.0, 0.6, 0.4), (0.0, 12.0, 0.6, 12.4)
    _, top = cell_with(("Metal2", a), ("Metal2", b))
    route = Router(top, [Pin("N", "a", "Metal2", a), Pin("N", "b", "Metal2", b)], wrong_way=wrong_way,
                   area=(-3, -3, 4, 15)).route()["N"]
    assert sum(route.vias.values()) == vias
    assert ("Metal3" in route.layers) == (vias > 0)


@pytest.mark.parametrize("via_cost, uses_metal3", [(1.0, True), (100.0, False)])
def test_via_cost_decides_between_a_via_pair_and_the_wrong_way(via_cost, uses_metal3):
    a, b = (0.0, 0.0, 0.6, 0.4), (0.0, 12.0, 0.6, 12.4)
    _, top = cell_with(("Metal2", a), ("Metal2", b))
    route = Router(top, [Pin("N", "a", "Metal2", a), Pin("N", "b", "Metal2", b)], via_cost_um=via_cost,
                   area=(-3, -3, 4, 15)).route()["N"]
    assert ("Metal3" in route.layers) == uses_metal3


def test_report_totals_equal_the_nets_sums():
    h1, h2 = (0.0, 5.0, 0.6, 5.29), (20.0, 5.0, 20.6, 5.29)
    v1, v2 = (10.0, -5.0, 10.29, -4.4), (10.0, 15.0, 10.29, 15.6)
    _, top = cell_with(("Metal2", h1), ("Metal2", h2), ("Metal3", v1), ("Metal3", v2))
    r = Router(top, [Pin("H", "h1", "Metal2", h1), Pin("H", "h2", "Metal2", h2), Pin("V", "v1", "Metal3", v1),
                     Pin("V", "v2", "Metal3", v2)])
    routes = r.route()
    total = [line for line in r.report().splitlines() if line.startswith("| total")][0].split("|")
    assert float(total[2]) == pytest.approx(sum(x.length_um for x in routes.values()), abs=0.01)
    assert int(total[3]) == sum(sum(x.vias.values()) for x in routes.values())


def test_report_counts_a_hand_drawn_case():
    # a Metal2 pin on the grid node (0, 0) and a Metal3 pin on the node (6, 6), p the pitch: one L of 6 p + 6 p
    # between the pins' centres and one Via2 at its corner; the wire may land up to a pin's half width (0.2 um)
    # short of each centre, where a connector meets the pin's edge
    probe = new_layout()
    p = Router(probe.create_cell("probe"), [Pin("N", "a", "Metal2", (0, 0, 1, 1)),
                                            Pin("N", "b", "Metal2", (2, 2, 3, 3))]).pitch
    a = (-0.2, -0.2, 0.2, 0.2)  # pins at least Mn.e_w wide, which the router may reach on their own layer
    b = (6 * p - 0.2, 6 * p - 0.2, 6 * p + 0.2, 6 * p + 0.2)
    _, top = cell_with(("Metal2", a), ("Metal3", b))
    route = Router(top, [Pin("N", "a", "Metal2", a), Pin("N", "b", "Metal3", b)], area=(0, 0, 12 * p, 12 * p),
                   margin_um=0).route()["N"]
    assert route.vias == {"Via2": 1}
    assert 12 * p - 2 * 0.2 - 1e-6 <= route.length_um <= 12 * p + 1e-6


def test_a_pin_on_metal1_is_reached_through_via1():
    m1, m2 = (0.0, 0.0, 2.0, 0.28), (10.0, 0.0, 10.6, 0.29)
    _, top = cell_with(("Metal1", m1), ("Metal2", m2))
    route = Router(top, [Pin("N", "a", "Metal1", m1), Pin("N", "b", "Metal2", m2)]).route()["N"]
    assert route.vias.get("Via1") == 1


def test_mim_blocks_other_nets_under_it():
    # a MIM between two pins of net N: N goes round it, not under it
    a, b = (0.0, 0.0, 0.6, 0.29), (30.0, 0.0, 30.6, 0.29)
    mim = (10.0, -6.0, 20.0, 6.0)
    _, top = cell_with(("Metal2", a), ("Metal2", b), ("MIM", mim))
    route = Router(top, [Pin("N", "a", "Metal2", a), Pin("N", "b", "Metal2", b)]).route()["N"]
    under = kdb.Region(kdb.Box(*(round(v * 1000) for v in mim)))
    for layer in ("Metal2", "Metal3", "Metal4"):
        assert (region_of(route.shapes, layer) & under).is_empty()


def test_pins_of_a_placed_pair_come_from_its_labels():
    layout = new_layout()
    top = layout.create_cell("top")
    pair = DiffPair(name="dp")
    child = pair.cell(layout)
    inst = top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(10000, 20000)))
    pins = pins_of(top, inst, {"D1": "out1", "G1": "inp", "B": "vdd"}, "xp")
    by = {p.name: p for p in pins}
    assert set(by) == {"xp.D1", "xp.G1", "xp.B"}
    assert by["xp.D1"].layer == "Metal2" and by["xp.B"].layer == "Metal1"
    d1 = pair.row.pins["D1"]
    assert by["xp.D1"].box[0] == pytest.approx(d1[0] + 10.0) and by["xp.D1"].box[1] == pytest.approx(d1[1] + 20.0)
    with pytest.raises(ValueError, match="no label for port"):
        pins_of(top, inst, {"NOPE": "x"}, "xp")


# ----------------------------------------------------------------------------------------------- via stacks

ENCLOSURE = {"Via1": ("V1.c", "V1.c1"), "Via2": ("Vn.c", "Vn.c1"), "Via3": ("Vn.c", "Vn.c1"),
             "Via4": ("Vn.c", "Vn.c1"), "TopVia1": ("TV1.c", "TV1.d")}


@pytest.mark.parametrize("bottom, top", [("Metal1", "Metal2"), ("Metal1", "Metal4"), ("Metal2", "TopMetal1"),
                                         ("Metal4", "Metal5")])
def test_stack_draws_every_level_with_the_kits_enclosures(bottom, top):
    t = tech()
    stack = ViaStack(bottom, top, 3.0, 3.0)
    shapes = stack.shapes()
    levels = stack.levels
    assert [lv[0] for lv in levels] == list(METALS[METALS.index(bottom):METALS.index(top)])
    for below, via, above in levels:
        cuts = shapes[via]
        assert cuts
        size = via_rules(via).size_um
        assert all(abs((c[2] - c[0]) - size) < 1e-9 and abs((c[3] - c[1]) - size) < 1e-9 for c in cuts)
        enc = max(t.rule(r) for r in ENCLOSURE[via])  # the larger of the plain and end-of-line enclosure
        for metal in (below, above):
            pads = shapes[metal]
            for c in cuts:
                assert any(p[0] <= c[0] - enc + 1e-9 and p[1] <= c[1] - enc + 1e-9 and p[2] >= c[2] + enc - 1e-9
                           and p[3] >= c[3] + enc - 1e-9 for p in pads), (metal, via)
            for p in pads:
                assert (p[2] - p[0]) * (p[3] - p[1]) >= min_area(metal) - 1e-9


# Per-cut limits of "IHP SG13G2 Open Source Process Specification" section 2.15 (mA/Via), written out from its table
PER_CUT_MA = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}


@pytest.mark.parametrize("via, per_cut_ma", PER_CUT_MA.items())
def test_kit_via_limit_is_the_process_specifications_per_cut_value(via, per_cut_ma):
    assert dc_current_limit(via) == pytest.approx(per_cut_ma)


def test_one_milliamp_through_via1_needs_three_cuts():
    """Hand calculation at one point."""
    # 1 mA / 0.4 mA per cut = 2.5, so 3 cuts; the per-um2 reading (0.4 x 0.19 x 0.19 = 0.01444 mA) would give 70
    assert cuts_for_current("Via1", 1.0) == 3
    assert ViaStack("Metal1", "Metal2", 0, 0, current_ma=1.0).vias()["Via1"] >= 3
    # 3 mA / 1.4 mA per TopVia1 cut = 2.14, so 3 cuts
    assert cuts_for_current("TopVia1", 3.0) == 3


@pytest.mark.parametrize("via, per_cut_ma", PER_CUT_MA.items())
def test_a_current_just_past_what_n_cuts_carry_needs_one_more(via, per_cut_ma):
    assert cuts_for_current(via, 5 * per_cut_ma) == 5  # at the limit of 5 cuts
    assert cuts_for_current(via, 5 * per_cut_ma + 1e-6) == 6  # 1 nA past it
    assert cuts_for_current(via, 0.0) == 1


def test_twice_what_two_via1_cuts_carry_is_not_carried_by_two():
    assert cuts_for_current("Via1", 0.8) == 2
    assert cuts_for_current("Via1", 2 * 0.8) == 4
    # a box drawn for two cuts grows to the four that 1.6 mA needs
    r = via_rules("Via1")
    two_cut_w, one_cut_h = 2 * r.size_um + r.space_um + 2 * r.enclosure_um, r.size_um + 2 * r.enclosure_um
    stack = ViaStack("Metal1", "Metal2", 0, 0, w=two_cut_w, h=one_cut_h, current_ma=1.6)
    assert stack.vias()["Via1"] >= 4
    assert ViaStack("Metal1", "Metal2", 0, 0, w=two_cut_w, h=one_cut_h).vias()["Via1"] == 2


def test_stack_for_a_current_holds_enough_cuts_at_every_level():
    stack = ViaStack("Metal1", "TopMetal1", 0, 0, current_ma=3.0)
    counts = stack.vias()
    for via in ("Via1", "Via2", "Via3", "Via4"):
        assert counts[via] >= 8  # 3 / 0.4 = 7.5
    assert counts["TopVia1"] >= 3  # 3 / 1.4 = 2.14


@pytest.mark.parametrize("via, current_ma", [("Metal1", 1.0), ("Cont", 1.0), ("Via1", -0.1), ("Via1", float("nan")),
                                             ("Via1", float("inf"))])
def test_current_for_a_non_via_or_a_bad_current_raises(via, current_ma):
    with pytest.raises(ValueError):
        cuts_for_current(via, current_ma)


def lef_with(via1_lines):
    return "LAYER Via1\n  TYPE CUT ;\n" + via1_lines + "\nEND Via1\n\nLAYER Metal2\n  TYPE ROUTING ;\nEND Metal2\n"


def test_lef_limit_reads_a_plain_value_and_skips_comments():
    assert lef_dc_current_limit(lef_with("  DCCURRENTDENSITY AVERAGE 0.4 ; # mA per cut"), "Via1") == 0.4
    assert lef_dc_current_limit(lef_with("  DCCURRENTDENSITY AVERAGE 1.4e0 ;"), "Via1") == 1.4


@pytest.mark.parametrize("via1_lines", [
    "  RESISTANCE 20 ;",  # no statement
    "  # DCCURRENTDENSITY AVERAGE 0.4 ;",  # commented out
    "  DCCURRENTDENSITY AVERAGE 0.4.4 ;",
    "  DCCURRENTDENSITY AVERAGE ;",
    "  DCCURRENTDENSITY AVERAGE 0.4",  # no ';' before END
    "  DCCURRENTDENSITY AVERAGE 0.4\n  SPACING 0.22 ;",  # no ';', runs into the next statement
    "  DCCURRENTDENSITY AVERAGE CUTAREA 0.01 0.04 ;\n  TABLEENTRIES 0.5 0.4 ;",  # a table, not one value
    "  DCCURRENTDENSITY AVERAGE 0 ;",
    "  DCCURRENTDENSITY AVERAGE -0.4 ;",
    "  DCCURRENTDENSITY PEAK 0.4 ;",
    "  DCCURRENTDENSITY AVERAGE 0.4 ;\n  DCCURRENTDENSITY AVERAGE 0.8 ;",  # given twice
])
def test_garbled_lef_limit_raises(via1_lines):
    with pytest.raises(KitError):
        lef_dc_current_limit(lef_with(via1_lines), "Via1")


def test_missing_layer_raises():
    with pytest.raises(KitError):
        lef_dc_current_limit(lef_with("  DCCURRENTDENSITY AVERAGE 0.4 ;"), "Via2")
    with pytest.raises(KitError):
        dc_current_limit("Via9")


@pytest.fixture
def fresh_limits():
    dc_current_limit.cache_clear()
    yield
    dc_current_limit.cache_clear()


def test_missing_or_garbled_kit_lef_raises(tmp_path, monkeypatch, fresh_limits):
    monkeypatch.setattr(via_stack, "kit_root", lambda: tmp_path)
    with pytest.raises(KitError):
        cuts_for_current("Via1", 1.0)  # no technology LEF in the kit
    lef = tmp_path / via_stack.TECH_LEF
    lef.parent.mkdir(parents=True)
    lef.write_text(lef_with("  DCCURRENTDENSITY AVERAGE 0,4 ;"))
    with pytest.raises(KitError):
        cuts_for_current("Via1", 1.0)


@pytest.mark.parametrize("bottom, top", [("Metal3", "Metal2"), ("Metal2", "Metal2"), ("Poly", "Metal2")])
def test_stack_with_layers_out_of_order_raises(bottom, top):
    with pytest.raises(ValueError):
        ViaStack(bottom, top, 0, 0)


def test_landing_meets_minimum_width_and_area():
    box = landing("Metal3", (0.0, 0.0, 0.2, 0.2))
    assert (box[2] - box[0]) * (box[3] - box[1]) >= min_area("Metal3")
    tm = landing("TopMetal1", (0.0, 0.0, 0.5, 0.5))
    assert tm[2] - tm[0] >= tech().rule("TM1.a") - 1e-9


def test_net_layers_keep_a_net_to_its_layers():
    """Two Metal2 pins in a line: free, the net runs on Metal2 with no via; held to Metal3 and Metal4, it reaches
    them by vias and draws nothing else on Metal2; an unknown layer is refused."""
    a, b = (0.0, 5.0, 0.6, 5.29), (20.0, 5.0, 20.6, 5.29)
    pins = [Pin("N", "a", "Metal2", a), Pin("N", "b", "Metal2", b)]
    _, top2 = cell_with(("Metal2", a), ("Metal2", b))
    held = Router(top2, pins, net_layers={"N": ("Metal3", "Metal4")}).route()["N"]
    assert "Metal2" not in held.layers and held.layers and held.vias.get("Via2", 0) >= 2
    assert all(lay != "Metal2" for lay, _ in held.shapes)
    _, top3 = cell_with(("Metal2", a), ("Metal2", b))
    assert "Metal2" in Router(top3, pins).route()["N"].layers
    with pytest.raises(ValueError, match="not among"):
        Router(top3, pins, net_layers={"N": ("Metal5",)})
