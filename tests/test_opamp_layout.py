"""The op-amp's layout (orctile.blocks.opamp_miller): its groups have orctile.design.opamp's sizes, its devices are
those of the hand-written schematic, the first stage's drains are joined alike, and every port is labelled."""
import re
from pathlib import Path

import pytest

from orctile.blocks.opamp_miller import PORTS, OpampMiller
from orctile.design import opamp
from orctile.devices.draw import new_layout
from orctile.tech import tech

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "opamp_miller.spice"


@pytest.fixture(scope="module")
def design():
    return opamp.size()


@pytest.fixture(scope="module")
def built():
    gen = OpampMiller()
    layout = new_layout()
    top = gen.cell(layout)
    return gen, layout, top


def test_groups_have_the_sizes_of_the_design(design):
    g = OpampMiller()
    d = design
    assert (g.pair.w_finger_um, g.pair.l_um, g.pair.units_per_side) == (d["M1"].w_finger_um, d["M1"].l_um,
                                                                           d.pair_units)
    assert (g.sources.w_finger_um, g.sources.l_um) == (d["M10"].w_finger_um, d["M10"].l_um)
    assert [2 * n for n in g.sources.ratios] == [d["M10"].fingers, d["M5"].fingers, d["M7"].fingers]
    assert (g.load.w_finger_um, g.load.l_um, 2 * g.load.ratios[0]) == (d["M3"].w_finger_um, d["M3"].l_um,
                                                                       d["M3"].fingers)
    assert (g.bias.w_finger_um, g.bias.l_um, 2 * g.bias.ratios[0]) == (d["M8"].w_finger_um, d["M8"].l_um,
                                                                       d["M8"].fingers)
    assert (g.stage2.w_finger_um, g.stage2.l_um, g.stage2.fingers) == (d["M6"].w_finger_um, d["M6"].l_um,
                                                                       d["M6"].fingers)
    assert (g.nulling.w_finger_um, g.nulling.l_um, g.nulling.fingers) == (d["MZ"].w_finger_um, d["MZ"].l_um,
                                                                          d["MZ"].fingers)
    assert g.miller.groups == {"CC": d.cc_units}


def test_schematic_capacitor_and_second_stage_match_the_drawn_counts():
    g = OpampMiller()
    text = SCHEMATIC.read_text()
    cc = re.search(r"^XCC CZ OUT cap_cmim w=([0-9.]+)u l=([0-9.]+)u m=(\d+)", text, re.M)
    assert cc and int(cc.group(3)) == g.miller.groups["CC"] and float(cc.group(1)) == g.miller.unit.w
    m6 = re.search(r"^XM6 OUT D2 VSS VSS sg13_hv_nmos w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)", text, re.M)
    assert m6 and int(m6.group(3)) == g.stage2.fingers
    assert float(m6.group(1)) == pytest.approx(g.stage2.fingers * g.stage2.w_finger_um)


def test_first_stage_drains_are_joined_alike(built):
    gen, _, _ = built
    d1, d2 = gen.links["D1"], gen.links["D2"]
    assert d1["length_um"] == pytest.approx(d2["length_um"]) and d1["vias"] == d2["vias"]
    assert "| D1 pair to load |" in gen.report() and "| D2 pair to load |" in gen.report()


def test_every_port_is_labelled_in_the_top_cell(built):
    _, layout, top = built
    texts = set()
    for metal in ("Metal1", "Metal2", "Metal3"):
        texts |= {s.text_string for s in top.shapes(layout.layer(*tech().layer(metal, "text"))).each()}
    assert texts == set(PORTS)


def _links_with_straps(pair_d1: tuple, load_in: tuple):
    """_drain_links on straps given in um (identity placement), D2 and OUT1 wide enough for the D2 link; the D1 link
    at x = -LINK_OFFSET_UM is as wide as the pair's D1 strap is high."""
    from types import SimpleNamespace

    import klayout.db as kdb

    wide = (-10.0, -0.5, 10.0, 0.0)
    gen = SimpleNamespace(pair=SimpleNamespace(row=SimpleNamespace(diff_straps={"D1": pair_d1, "D2": wide})),
                          load=SimpleNamespace(row=SimpleNamespace(diff_straps={"IN": load_in,
                                                                                "OUT1": (-10.0, -4.5, 10.0, -4.0)})))
    layout = new_layout()
    top = layout.create_cell("links")
    insts = {k: SimpleNamespace(dcplx_trans=kdb.DCplxTrans()) for k in ("xpair", "xload")}
    return OpampMiller._drain_links(gen, top, insts)


def test_drain_link_within_both_straps_is_drawn():
    links = _links_with_straps((-10.0, -1.5, 10.0, -1.0), (-10.0, -3.5, 10.0, -3.0))
    assert links["D1"]["length_um"] == pytest.approx(2.0) and links["D1"]["vias"] == {"Via2": 2}


@pytest.mark.parametrize("which", ["pair", "load"])
def test_strap_that_ends_short_of_the_link_on_its_right_raises(which):
    """The D1 link spans x = -2.25 to -1.75 um; a strap ending at -1.9 um leaves its right edge hanging."""
    short = (-10.0, -1.5, -1.9, -1.0) if which == "pair" else (-10.0, -3.5, -1.9, -3.0)
    full = (-10.0, -1.5, 10.0, -1.0) if which == "load" else (-10.0, -3.5, 10.0, -3.0)
    straps = (short, full) if which == "pair" else (full, short)
    with pytest.raises(ValueError, match="D1 strap"):
        _links_with_straps(*straps)


@pytest.mark.parametrize("which", ["pair", "load"])
def test_strap_that_starts_past_the_link_on_its_left_raises(which):
    short = (-2.1, -1.5, 10.0, -1.0) if which == "pair" else (-2.1, -3.5, 10.0, -3.0)
    full = (-10.0, -1.5, 10.0, -1.0) if which == "load" else (-10.0, -3.5, 10.0, -3.0)
    straps = (short, full) if which == "pair" else (full, short)
    with pytest.raises(ValueError, match="D1 strap"):
        _links_with_straps(*straps)
