"""Via arrays and the cap_cmim unit: shapes read back from the layout, limits, netlist and capacitance."""
from __future__ import annotations

import re
import shutil
import subprocess

import klayout.db as kdb
import pytest

from orctile.devices.draw import new_layout
from orctile.devices.mim import UNIT_RANGE_FF, MimUnit, cmim_model
from orctile.devices.via import VIAS, via_array, via_enclosure, via_rules
from orctile.tech import kit_root, tech

# cut size and spacing of each via by rule name ("SG13G2 Open Source Layout Rules", 5.19 to 5.21)
CUT_RULES = {"Via1": ("V1.a", "V1.b", "V1.b1", "V1.b1_nr"), "Via2": ("Vn.a", "Vn.b", "Vn.b1", "Vn.b1_nr"),
             "Via3": ("Vn.a", "Vn.b", "Vn.b1", "Vn.b1_nr"), "Via4": ("Vn.a", "Vn.b", "Vn.b1", "Vn.b1_nr"),
             "TopVia1": ("TV1.a", "TV1.b", None, None)}


def _um(n: int) -> float:
    return round(n * 0.001, 4)


def _boxes(cell: kdb.Cell, name: str) -> list[kdb.Box]:
    li = cell.layout().layer(*tech().layer(name))
    return [it.shape().bbox().transformed(it.trans()) for it in cell.begin_shapes_rec(li).each()]


def _region(cell: kdb.Cell, name: str) -> kdb.Region:
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*tech().layer(name))))


@pytest.mark.parametrize("via", VIAS)
def test_via_array_cuts_follow_the_rules(via):
    t = tech()
    a, b, b1, nr = (t.rule(r) if r else None for r in CUT_RULES[via])
    layout = new_layout()
    cell = layout.create_cell("top")
    box = (0.0, 0.0, 4.0, 3.0)
    n = via_array(cell, via, *box)
    cuts = _boxes(cell, via)
    assert n > 0 and len(cuts) == n
    for c in cuts:
        assert _um(c.width()) == a and _um(c.height()) == a
    # no two cuts closer than the plain spacing rule, as KLayout's own space check measures it
    assert _region(cell, via).space_check(round(b * 1000)).is_empty()
    # the array stays inside the box by the enclosure margin
    e = via_enclosure(via)
    inner = kdb.Box(round(e * 1000), round(e * 1000), round((box[2] - e) * 1000), round((box[3] - e) * 1000))
    assert all(inner.contains(c.p1) and inner.contains(c.p2) for c in cuts)
    xs = sorted({c.left for c in cuts})
    ys = sorted({c.bottom for c in cuts})
    if b1 is not None and len(xs) > nr and len(ys) > nr:
        # V1.b1 / Vn.b1: in a big array the wider space holds in one direction at least
        gap_x = min(_um(q - p) for p, q in zip(xs, xs[1:])) - a
        gap_y = min(_um(q - p) for p, q in zip(ys, ys[1:])) - a
        assert max(gap_x, gap_y) >= b1 - 1e-9


def test_via_enclosure_is_the_largest_rule():
    t = tech()
    assert via_enclosure("Via1") == max(t.rule("V1.c"), t.rule("V1.c1"), t.rule("Mn.c"), t.rule("Mn.c1"))
    assert via_enclosure("Via3") == max(t.rule("Vn.c"), t.rule("Vn.c1"), t.rule("Mn.c"), t.rule("Mn.c1"))
    assert via_enclosure("TopVia1") == max(t.rule("TV1.c"), t.rule("TV1.d"))


@pytest.mark.parametrize("via", VIAS)
def test_box_exactly_one_cut_wide_holds_one_and_smaller_raises(via):
    r = via_rules(via)
    side = round(r.size_um + 2 * r.enclosure_um, 4)
    layout = new_layout()
    assert via_array(layout.create_cell("one"), via, 0.0, 0.0, side, side) == 1
    small = round(side - tech().grid, 4)
    with pytest.raises(ValueError):
        via_array(layout.create_cell("none"), via, 0.0, 0.0, small, side)


def test_unknown_via_raises():
    layout = new_layout()
    with pytest.raises(ValueError):
        via_array(layout.create_cell("top"), "Via5", 0.0, 0.0, 2.0, 2.0)


def test_default_unit_capacitance_and_grid():
    u = MimUnit.for_ff()
    c = u.capacitance_ff()
    assert UNIT_RANGE_FF[0] <= c <= UNIT_RANGE_FF[1]
    assert abs(c - 100.0) < 1.0
    g = tech().grid
    for side in (u.w, u.l):
        assert abs(side / g - round(side / g)) < 1e-9
    assert u.w == u.l == pytest.approx(8.11, abs=1e-9)


def test_gds_read_back(tmp_path):
    t = tech()
    u = MimUnit.for_ff()
    layout = new_layout()
    u.cell(layout)
    path = tmp_path / "cmim_unit.gds"
    layout.write(str(path))
    back = kdb.Layout()
    back.read(str(path))
    cell = back.cell(u.name)
    assert cell is not None
    mim = _boxes(cell, "MIM")
    assert len(mim) == 1
    assert (_um(mim[0].width()), _um(mim[0].height())) == (u.w, u.l)
    vmim = _boxes(cell, "Vmim")
    assert len(vmim) > 0
    # MIM.d: the MIM encloses every Vmim cut; TV1.d: so does the top plate; MIM.c: Metal5 encloses the MIM
    d = round(t.rule("MIM.d") * 1000)
    assert all(mim[0].enlarged(-d, -d).contains(c.p1) and mim[0].enlarged(-d, -d).contains(c.p2) for c in vmim)
    top = _boxes(cell, "TopMetal1")
    assert len(top) == 1 and mim[0].contains(top[0].p1) and mim[0].contains(top[0].p2)
    td = round(t.rule("TV1.d") * 1000)
    assert all(top[0].enlarged(-td, -td).contains(c.p1) and top[0].enlarged(-td, -td).contains(c.p2) for c in vmim)
    bottom = _boxes(cell, "Metal5")
    mc = round(t.rule("MIM.c") * 1000)
    assert len(bottom) == 1 and bottom[0] == mim[0].enlarged(mc, mc)
    texts = {}
    for name in ("TopMetal1", "Metal5"):
        li = back.layer(*t.layer(name, "text"))
        texts[name] = [s.text_string for s in cell.shapes(li).each()]
    assert texts == {"TopMetal1": ["PLUS"], "Metal5": ["MINUS"]}
    assert u.plate_boxes()["PLUS"] == (_um(top[0].left), _um(top[0].bottom), _um(top[0].right), _um(top[0].top))


def test_side_below_kit_minimum_raises():
    low = round(tech().limit("cmim_minLW") * 1e6 - tech().grid, 4)
    with pytest.raises(ValueError):
        MimUnit(low, 8.11)
    with pytest.raises(ValueError):
        MimUnit(8.11, 1.0)


def test_area_above_the_device_maximum_raises():
    t = tech()
    side = t.snap(t.rule("MIM.g") ** 0.5) + t.grid  # MIM.g: largest MIM area per device
    with pytest.raises(ValueError):
        MimUnit(round(side, 4), round(side, 4))


def test_spice_names_cap_cmim_with_w_and_l():
    u = MimUnit(8.11, 6.5, name="cmim_test")
    text = u.spice()
    assert text.startswith("* generated by orctile.devices.mim ")
    assert ".subckt cmim_test PLUS MINUS" in text
    m = re.search(r"^XC1 PLUS MINUS cap_cmim w=([0-9.]+)u l=([0-9.]+)u$", text, re.M)
    assert m and float(m.group(1)) == u.w and float(m.group(2)) == u.l


def test_capacitance_agrees_with_hand_calculation():
    # cap_cmim typical: 1.5 fF/um2 of area and 0.04 fF/um of perimeter (cmim_core CJ and CJSW)
    # w = 2 um, l = 20 um: 1.5 x 40 um2 + 0.04 x 44 um = 60 + 1.76 = 61.76 fF
    u = MimUnit(2.0, 20.0)
    assert u.capacitance_ff() == pytest.approx(61.76, rel=0.01)
    assert cmim_model().area_ff_um2 == pytest.approx(1.5, rel=1e-9)
    assert cmim_model().perimeter_ff_um == pytest.approx(0.04, rel=1e-9)


def test_capacitance_agrees_with_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    u = MimUnit(5.0, 12.0, name="cmim_sim")
    lib = kit_root(tech().kit, tech().pdk_root) / "libs.tech/ngspice/models/cornerCAP.lib"
    deck = tmp_path / "c.sp"
    deck.write_text(f"cap_cmim at 1 MHz\n.lib {lib} cap_typ\n{u.spice()}"
                    "V1 p 0 dc 0 ac 1\nX1 p 0 cmim_sim\n.control\nset num_threads=1\n"
                    "ac lin 1 1meg 1meg\nlet c_ff = -imag(i(V1))/(2*pi*1e6)*1e15\necho \"c_ff = $&c_ff\"\n"
                    ".endc\n.end\n")
    out = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, timeout=60,
                         cwd=tmp_path).stdout
    m = re.search(r"^c_ff = ([0-9.eE+-]+)", out, re.M)
    assert m, out
    assert float(m.group(1)) == pytest.approx(u.capacitance_ff(), rel=1e-3)
