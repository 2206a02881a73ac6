"""orctile.measure.cp_top: the summing node's capacitance on the extracted top."""
from __future__ import annotations

import os
import shutil
import subprocess

import pytest

from orctile.measure import cp_top
from orctile.measure.cp_top import CpTopError

TOP = """* sc_integrator, extracted by Magic
.subckt sc_integrator VDD VSS VREF IBIAS CLK VIN VOUT
+ TRIM2 TRIM1 TRIM0
C0 sum VSS 1p
C1 sum VOUT 0.5p
C2 inp VSS 2p
.ends
"""


def test_sum_and_inp_join_the_ports_after_a_continuation_line():
    out = cp_top.with_ports(TOP)
    assert "+ TRIM2 TRIM1 TRIM0 SUM INP\n" in out and out.count("SUM INP") == 1


@pytest.mark.parametrize("text, says", [
    (TOP.replace("sc_integrator", "other"), "0 subcircuits"),
    (TOP.replace("inp", "inq"), "no net INP"),
    (TOP.replace("VOUT\n", "VOUT SUM\n"), "already a port"),
    (TOP.replace(".ends\n", ""), "no .ends"),
])
def test_a_netlist_it_cannot_use_fails(text, says):
    with pytest.raises(CpTopError, match=says):
        cp_top.with_ports(text)


@pytest.mark.parametrize("log, says", [
    ("top_total_ff = 1\ntop_total_316k_ff = 1\ntop_total_10meg_ff = 1\n", "no top_spread_pct"),
    ("top_total_ff = 1\ntop_total_ff = 2\n", "twice"),
    ("top_total_ff = nan\n", "not finite"),
    ("top_total_ff = x1\n", "not a number"),
])
def test_a_missing_or_garbled_figure_fails(log, says):
    with pytest.raises(CpTopError, match=says):
        cp_top.read(log)


def test_a_hand_calculation_on_a_known_netlist(tmp_path):
    """The deck on a stand-in top of known capacitors: C at SUM = 1 pF to VSS + 0.5 pF to VOUT (held at VREF) =
    1500 fF; INP's 2 pF lies behind the bench's 100 MOhm and adds nothing at 1 MHz. No models: the header is empty."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    # the clock phases that the deck's .nodeset names, and IBIAS (fed by the bench's current source), on resistors
    nodes = ("phi", "phib", "phip", "phipb", "phibar", "phibarb", "phibarp", "phibarpb", "IBIAS")
    phases = "".join(f"R{k} {p} VSS 1k\n" for k, p in enumerate(nodes))
    net = tmp_path / "top_ports.spice"
    net.write_text(cp_top.with_ports(TOP.replace(".ends\n", phases + ".ends\n")))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    (tmp_path / "cp_top.sp").write_text(cp_top.deck(header, net))
    done = subprocess.run(["ngspice", "-b", "cp_top.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    got = cp_top.read(done.stdout)
    assert got["top_total_ff"] == pytest.approx(1500.0, rel=1e-3), done.stdout[-1500:]
    assert got["top_spread_pct"] < 0.1
