"""ota_stage1 (orctile.blocks.ota_stage1): its sizes are opamp_miller's first stage as orctile.design.opamp chooses
them, the hand-written schematic holds the same devices, and the routed cell joins every net and labels every port."""
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from orctile.blocks.ota_stage1 import PORTS, OtaStage1
from orctile.design import opamp
from orctile.devices.draw import new_layout
from orctile.tech import tech

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "ota_stage1.spice"


@pytest.fixture(scope="module")
def design():
    return opamp.size()


@pytest.fixture(scope="module")
def built():
    gen = OtaStage1()
    layout = new_layout()
    top = gen.cell(layout)
    return gen, layout, top


def test_sizes_are_the_op_amps_first_stage(design):
    g = OtaStage1()
    m1, m3, m5, m10, m8 = design["M1"], design["M3"], design["M5"], design["M10"], design["M8"]
    assert (g.pair.w_finger_um, g.pair.l_um, 2 * g.pair.units_per_side) == (m1.w_finger_um, m1.l_um, m1.fingers)
    assert (g.load.w_finger_um, g.load.l_um, 2 * g.load.ratios[0]) == (m3.w_finger_um, m3.l_um, m3.fingers)
    assert (g.tail.w_finger_um, g.tail.l_um) == (m10.w_finger_um, m10.l_um)
    assert [2 * n for n in g.tail.ratios] == [m10.fingers, m5.fingers]
    assert (g.bias.w_finger_um, g.bias.l_um, 2 * g.bias.ratios[0]) == (m8.w_finger_um, m8.l_um, m8.fingers)
    assert g.connections["xpair"]["B"] == m1.b == "TAIL"


def test_hand_written_schematic_holds_the_drawn_devices():
    g = OtaStage1()
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        m = re.match(r"^X(\w+) (\S+) (\S+) (\S+) (\S+) (sg13_hv_\w+) w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)", line)
        if m:
            devices[m.group(1)] = (m.group(6), float(m.group(7)), float(m.group(8)), int(m.group(9)))
    w_side = 2 * g.pair.units_per_side * g.pair.w_finger_um
    assert devices["M1"] == devices["M2"] == ("sg13_hv_pmos", w_side, g.pair.l_um, 2 * g.pair.units_per_side)
    assert devices["M5"] == ("sg13_hv_pmos", 2 * g.tail.ratios[1] * g.tail.w_finger_um, g.tail.l_um,
                             2 * g.tail.ratios[1])
    assert devices["M3"][1] == 2 * g.load.w_finger_um and devices["M8"][1] == 2 * g.bias.w_finger_um
    assert len(devices) == 8


def test_every_net_of_two_pins_or_more_is_routed(built):
    gen, _, _ = built
    for net, route in gen.routes.items():
        pins = gen.router.nets[net]
        assert (route.length_um > 0 or sum(route.vias.values()) > 0) == (len(pins) > 1), net


def test_every_port_is_labelled_in_the_top_cell(built):
    _, layout, top = built
    texts = set()
    for metal in ("Metal1", "Metal2", "Metal3"):
        texts |= {s.text_string for s in top.shapes(layout.layer(*tech().layer(metal, "text"))).each()}
    assert texts == set(PORTS)
