"""orctile.blocks.sc_integrator: the integrator's layout keeps the block's own rules (SUM and INP alike, clocks off
the quiet nets), and those rules' checks fail where they should."""
from __future__ import annotations

import pytest

from orctile.blocks import sc_integrator as si
from orctile.design import sizing
from orctile.devices.draw import new_layout
from orctile.route.router import NetRoute


@pytest.fixture(scope="module")
def built():
    gen = si.Integrator(sizing.integrator_arrays())
    layout = new_layout()
    gen.cell(layout)
    return gen, layout


def test_the_design_keeps_its_layout_rules(built):
    gen, _ = built
    assert gen.problems == []
    s = gen.symmetry
    assert s["SUM"]["layers"] == s["INP"]["layers"] and s["mismatch"] <= si.LENGTH_MATCH
    assert gen.clearance["distance_um"] >= si.PLATE_CLEARANCE_UM
    assert "| SUM |" in gen.report() and "Broken" not in gen.report()


def _route(net, length, layers=("Metal3", "Metal4"), vias=(("Via2", 2), ("Via3", 2)), shapes=()):
    return NetRoute(net, length, dict(vias), set(layers), list(shapes))


@pytest.mark.parametrize("sum_um, inp_um, ok", [(100.0, 90.5, True), (100.0, 89.5, False),
                                                (89.5, 100.0, False), (90.5, 100.0, True)])
def test_lengths_just_inside_and_past_ten_percent_in_both_orders(sum_um, inp_um, ok):
    routes = {"SUM": _route("SUM", sum_um), "INP": _route("INP", inp_um)}
    if ok:
        assert si.symmetry(routes)["mismatch"] <= si.LENGTH_MATCH
    else:
        with pytest.raises(ValueError, match="differ by"):
            si.symmetry(routes)


def test_other_layers_or_a_missing_route_fail():
    with pytest.raises(ValueError, match="different layers"):
        si.symmetry({"SUM": _route("SUM", 10.0), "INP": _route("INP", 10.0, layers=("Metal2", "Metal3"))})
    with pytest.raises(ValueError, match="no route"):
        si.symmetry({"SUM": _route("SUM", 10.0)})


@pytest.mark.parametrize("gap, net, fails", [(1.9, "SUM", True), (2.1, "SUM", False), (0.9, "V2", True),
                                             (1.1, "V2", False)])
def test_a_clock_just_inside_and_outside_its_bound(gap, net, fails):
    quiet = {net: [("Metal3", (0.0, 0.0, 0.3, 10.0))]}
    clock = {"PHI": _route("PHI", 10.0, shapes=[("Metal3", (0.3 + gap, 0.0, 0.6 + gap, 10.0))])}
    if fails:
        with pytest.raises(ValueError, match=f"PHI on Metal3 by {net}"):
            si.clock_clearance(clock, quiet=quiet)
    else:
        assert si.clock_clearance(clock, quiet=quiet)["distance_um"] == pytest.approx(gap)


def test_a_crossing_two_layers_apart_counts_and_the_own_gate_zone_is_left_out():
    quiet = {"SUM": [("Metal2", (0.0, 0.0, 10.0, 0.3))]}
    far = {"PHI": _route("PHI", 1.0, shapes=[("Metal4", (5.0, -5.0, 5.3, 5.0))])}  # two layers up: not counted
    assert si.clock_clearance(far, quiet=quiet)["pair"] == "no clock wire near"
    near = {"PHI": _route("PHI", 1.0, shapes=[("Metal3", (5.0, -5.0, 5.3, 5.0))])}  # one up, across: 0 um
    with pytest.raises(ValueError, match="at 0.00 um"):
        si.clock_clearance(near, quiet=quiet)
    zone = [((4.0, -6.0, 6.0, 6.0), {"PHI"})]
    assert si.clock_clearance(near, quiet=quiet, inside=zone)["pair"] == "no clock wire near"
    other = [((4.0, -6.0, 6.0, 6.0), {"PHIB"})]  # another clock's zone leaves PHI in
    with pytest.raises(ValueError):
        si.clock_clearance(near, quiet=quiet, inside=other)
