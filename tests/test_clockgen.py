"""orctile/blocks/clockgen.py and the clock bench: chain lengths refused when odd, the placed and routed layout (every
port labelled on metal, every net routed, every gate in a closed ring of its tap type), and benches/clock.sp with
its post script on the hand-written schematic (cells/clockgen.spice) under the kit's typical models."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from orctile.blocks.clockgen import PORTS, ClockGen
from orctile.checks.layout_check import Gds, check_guard_ring
from orctile.devices.draw import new_layout
from orctile.measure import clock
from orctile.route.router import pins_of
from orctile.tech import KIT, kit_root

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gen = ClockGen()
    layout = new_layout()
    cell = gen.cell(layout)
    path = tmp_path_factory.mktemp("clockgen") / "clockgen.gds"
    layout.write(str(path))
    return gen, layout, cell, path


@pytest.mark.parametrize("kwargs", [dict(n_delay=3), dict(n_early=1), dict(n_delay=0)])
def test_odd_or_short_chains_are_refused(kwargs):
    with pytest.raises(ValueError, match="even number"):
        ClockGen(**kwargs)


def test_every_port_is_labelled_on_metal(built):
    _, layout, cell, _ = built
    parent = layout.create_cell("parent")
    inst = parent.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    pins = pins_of(parent, inst, {p: p for p in PORTS}, "cg")
    assert sorted(p.net for p in pins) == sorted(PORTS)


def test_every_net_of_two_pins_or_more_is_routed(built):
    gen, _, _, _ = built
    nets = {}
    for _, _, conn in gen.instances():
        for net in conn.values():
            nets[net] = nets.get(net, 0) + 1
    several = {n for n, k in nets.items() if k > 1} | {"VDD", "VSS"}
    routed = {n for n, r in gen.routes.items() if r.length_um > 0}
    assert several <= routed


def test_every_gate_in_a_closed_ring(built):
    _, _, _, path = built
    ok, text = check_guard_ring(Gds(path, "clockgen"))
    assert ok, text
    # fingers of each type: 9 inv_x1 + 4 x 2 (inv_x2) + 8 x 3 (inv_x3) + 12 delay inverters + 2 x 2 (nor2) = 57
    assert text.startswith("57 NMOS and 57 PMOS gates"), text


def test_bench_on_the_schematic_at_tt_meets_the_rows(tmp_path):
    """benches/clock.sp with signoff's header in its place (kit tt models, 27 C, vdd 3.3) on cells/clockgen.spice and
    the tgate netlist; the post script's figures meet the rows (nonoverlap >= 5, early >= 3, early_bar >= 3, largest
    gap <= 50 ns) and the four on-times lie within 50 ns of the half period."""
    models = kit_root() / "libs.tech/ngspice"
    deck = (ROOT / "benches/clock.sp").read_text().splitlines()
    header = [f".lib {models / 'models/cornerMOShv.lib'} mos_tt", ".temp 27", ".param vdd=3.3",
              (ROOT / "cells/clockgen.spice").read_text(), (ROOT / "netlists/tgate.spice").read_text(),
              (ROOT / "netlists/tgate_sum.spice").read_text()]
    (tmp_path / "run.sp").write_text("\n".join([deck[0], *header, *deck[1:]]) + "\n")
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=dict(os.environ, PDK=KIT),
                         capture_output=True, text=True, timeout=300)
    assert (tmp_path / "clock.txt").is_file(), run.stdout[-2000:] + run.stderr[-2000:]
    got = clock.measure(clock.read_wrdata(tmp_path / "clock.txt"))
    assert got["nonoverlap_ns"] >= 5 and got["early_ns"] >= 3 and got["early_bar_ns"] >= 3, got
    assert got["max_gap_ns"] <= 50, got
    for p in ("phi", "phip", "phibar", "phibarp"):
        assert 950 <= got[f"{p}_on_ns"] <= 1000, got
    assert not re.search(r"^\s*error", run.stdout + run.stderr, re.I | re.M)
