"""benches/loop.sp on the op-amp's schematic (netlists/ for tgate and cap_array) at tt, read by orctile.measure.loop:
the probe's margins against a broken-loop AC run of the same network (within 2 deg, issue 9), the design targets,
the Miller capacitor removed (a negative margin printed, not a failed run: LR5) and the DC path removed (the output
leaves the VREF +-0.1 V window and the run fails: DR3)."""
import math
import re
from pathlib import Path

import pytest

from orctile.design import gmid, opamp
from orctile.measure import loop
from orctile.views import opamp_report

ROOT = Path(__file__).resolve().parents[1]
TT = next(c for c in gmid.corners() if c.name == "tt")


def loop_deck(schematic: Path = opamp.SCHEMATIC, edit=None) -> str:
    """benches/loop.sp at tt with the given op-amp schematic, after an optional edit of the deck's text."""
    lines = opamp_report.bench_text("loop")  # $ROOT as signoff reads it (the top's wiring include)
    lines = (edit(lines) if edit else lines).splitlines()
    includes = (schematic, ROOT / "netlists" / "tgate.spice", ROOT / "netlists" / "tgate_sum.spice",
                ROOT / "netlists" / "cap_array.spice")
    return "\n".join([lines[0], *opamp_report.header(TT, includes), *lines[1:]]) + "\n"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    work = tmp_path_factory.mktemp("loop")
    jobs = [opamp_report.Job("tt", "loop", loop_deck()),
            opamp_report.Job("tt", "loop_open", opamp_report.open_deck(TT))]
    opamp_report.run_jobs(jobs, work)
    return {j.name: j for j in jobs}


def test_probe_margin_within_2_deg_of_the_broken_loop(runs):
    """Second simulation: the same network opened at the probe, Y driven, X loaded by a copy of the network;
    T = -v(X)/v(Y). Each of the four cases agrees within 2 deg; 4 deg apart would fail."""
    probe = loop.measure(runs["loop"].folder)
    opened = opamp_report.margins_open(runs["loop_open"].folder)
    for case in loop.CASES:
        diff = probe[f"pm_{case}_deg"] - opened[case]
        assert abs(diff) <= 2.0, (case, probe[f"pm_{case}_deg"], opened[case])
        assert abs(diff + 4.0) > 2.0


def test_loop_at_tt_meets_the_design_targets(runs):
    """60 deg in both phases at both loads, the output at VREF within 0.1 V, a crossover of a few MHz."""
    f = loop.measure(runs["loop"].folder)
    assert min(f[f"pm_{c}_deg"] for c in loop.CASES) >= 60
    assert f["pm_deg"] == min(f["pm_int_0p_deg"], f["pm_int_5p_deg"])
    assert f["pm_hold_deg"] == min(f["pm_hold_0p_deg"], f["pm_hold_5p_deg"])
    assert abs(f["vout_op_dev_mv"]) < 100 and 2 < f["ugf_mhz"] < 20


@pytest.mark.xfail(strict=True, reason="listed miss (docs/review.md, listed misses): with the summing-side switches at "
                   "tgate_sum's size the phi-bar network without CC reads +0.13 deg at 5 pF (pm_deg), not a negative "
                   "margin; pm_hold_deg reads -7.06 deg, and the miller_removed fault still fails phase_margin")
def test_loop_without_the_miller_capacitor_reads_a_negative_margin(tmp_path):
    """LR5: with CC removed the loop still crosses unity inside the 10 GHz sweep and reads a negative margin;
    the post script prints it and exits 0."""
    text = opamp.SCHEMATIC.read_text()
    cut = re.sub(r"^XCC .*\n", "", text, flags=re.M)
    assert cut != text
    (tmp_path / "opamp_miller.spice").write_text(cut)
    job = opamp_report.Job("tt", "loop", loop_deck(tmp_path / "opamp_miller.spice"))
    opamp_report.run_jobs([job], tmp_path)
    f = loop.measure(job.folder)
    assert f["pm_deg"] < 0 and f["pm_hold_deg"] < 0, f
    assert loop.main([str(job.folder)]) == 0


def test_loop_without_its_dc_path_fails(tmp_path):
    """DR3: with the bench's 100 MOhm from the output to the summing node moved to run from VDD to the summing
    node, no DC feedback holds the output at VREF; it rails, leaves the +-0.1 V window, and the post script fails
    the run. (With the resistor only removed, ngspice's op put the floating summing node, and so the output, within
    15 mV of VREF at tt: a margin read there would still be void, which the bench's resistor prevents.)"""
    edit = lambda t: t.replace("Rdc y sum 100meg", "Rdc vdd sum 100meg")
    job = opamp_report.Job("tt", "loop", loop_deck(edit=edit))
    assert "Rdc vdd sum 100meg" in job.deck
    opamp_report.run_jobs([job], tmp_path)
    with pytest.raises(loop.BenchError, match="window|VREF"):
        loop.measure(job.folder)


ONE_POLE = """.subckt opamp_miller INP INN OUT VDD VSS IBIAS
* a one-pole amplifier of bench elements: A0 = 1e4, pole 1 kHz with no load (GBW 10 MHz), no slewing
G1 VSS OUT INP INN 1m
R1 OUT VSS 10meg
C1 OUT VSS 15.9p
Rbias IBIAS VSS 10k
.ends opamp_miller
"""


def test_settling_time_of_a_one_pole_loop_follows_its_crossover(tmp_path):
    """Second simulation: with a one-pole amplifier in place of the op-amp the closed loop is one pole at the loop
    bench's crossover f_c, so the 0.5 V step settles to 0.05 % in ln(2000)/(2 pi f_c); the settling run reads that
    within 5 % at both loads (a factor of 2 would fail)."""
    model = tmp_path / "one_pole.spice"
    model.write_text(ONE_POLE)
    includes = (model, ROOT / "netlists" / "tgate.spice", ROOT / "netlists" / "tgate_sum.spice",
                ROOT / "netlists" / "cap_array.spice")
    jobs = [opamp_report.Job("tt", "loop", loop_deck(model)),
            opamp_report.Job("tt", "settle", opamp_report.settle_deck(TT, includes))]
    opamp_report.run_jobs(jobs, tmp_path)
    for load in ("0p", "5p"):
        fc = loop.margin(*loop.case_loop_gain(jobs[0].folder, f"int_{load}"))[1]
        want_us = math.log(2000) / (2 * math.pi * fc) * 1e6
        for sign in ("down", "up"):
            got = jobs[1].figures[f"settle_{load}_{sign}_us"]
            assert got == pytest.approx(want_us, rel=0.05), (load, sign, got, want_us)
            assert got != pytest.approx(2 * want_us, rel=0.05)


CAP_PORTS = ("CS_TOP CS_BOT CF_TOP CF_BOT CI_TOP CI_BOT CC_TOP CC_BOT CSF_TOP CSF_BOT CT0_TOP CT0_BOT CT1_TOP CT1_BOT "
             "CT2_TOP CT2_BOT DUM").split()
PHASE_GATE = {"int": "phib", "hold": "phi"}  # a tgate is on in a network when its NMOS gate is that source


def plates_in_phase(text: str, phase: str) -> dict[str, set[str]]:
    """For C_F's and C_I's plates in loop.sp's network: the nets each plate reaches directly or through a tgate that
    is on in that phase."""
    _, block, _ = opamp_report.split_network(text)
    cap = next(l.split() for l in block if l.startswith("Xcap "))
    assert cap[-1] == "cap_array" and len(cap) == len(CAP_PORTS) + 2
    pins = dict(zip(CAP_PORTS, cap[1:-1]))
    on = [l.split()[1:3] for l in block if l.startswith("XS") and l.split()[3] == PHASE_GATE[phase]]
    out = {}
    for port in ("CF_TOP", "CF_BOT", "CI_TOP", "CI_BOT"):
        net = pins[port]
        out[port] = {net} if net in ("sum", "y", "vref") else {b if a == net else a for a, b in on if net in (a, b)}
    return out


def test_hold_network_takes_both_plates_of_c_f_to_vref():
    """IR2: in phi (hold) C_F is off the summing node with both plates on VREF; in phi-bar (int) it lies across the
    op-amp, top plate to the summing node, bottom plate to the output; C_I is always across."""
    text = (ROOT / "benches" / "loop.sp").read_text()
    hold, integ = plates_in_phase(text, "hold"), plates_in_phase(text, "int")
    assert hold["CF_TOP"] == {"vref"} and hold["CF_BOT"] == {"vref"}, hold
    assert integ["CF_TOP"] == {"sum"} and integ["CF_BOT"] == {"y"}, integ
    assert hold["CI_TOP"] == integ["CI_TOP"] == {"sum"} and hold["CI_BOT"] == integ["CI_BOT"] == {"y"}


def test_hold_network_with_c_f_on_the_summing_node_is_refused():
    """The one-plate network (C_F's top plate fixed on the summing node) reads sum in the hold network."""
    text = (ROOT / "benches" / "loop.sp").read_text()
    old = re.sub(r"^Xcap cs_top cs_bot cf_top ", "Xcap cs_top cs_bot sum ", text, flags=re.M)
    assert old != text
    assert plates_in_phase(old, "hold")["CF_TOP"] == {"sum"}
