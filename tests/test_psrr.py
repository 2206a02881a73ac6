"""The psrr bench (orctile.measure.psrr; architecture section 6, design review NR1, NR2): the figures from a run's
prints (the lowest over loads and signs in both orders, a case just past 49 dB and one just inside, a move under the
bench's resolution, prints missing, garbled or doubled), the deck's sources, and the whole bench in ngspice on the
bench-only ideal cells (tests/cases/integrator) with an op-amp whose input offset moves by a known fraction of VDD:
at DC an input offset reaches VOUT times 1 + C_S/C_F = 3.5, so k V/V of offset per volt of VDD reads
20 log10(2.5 / (3.5 k)) dB. The ideal cells' coupling does not depend on the load, so the order of the loads is
tested on prints."""
import math
import re
from pathlib import Path

import pytest

from orctile.design import simulator, trim
from orctile.measure import psrr

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "integrator" / "ideal_cells.spice"
SCHEMATIC = ROOT / "cells" / "sc_integrator.spice"
OFFSET_GAIN = 1 + 10 / 4  # 1 + C_S/C_F at code 4


def decay(level: float, a: float, first: float) -> list[float]:
    return [level + first * a ** k for k in range(trim.SAMPLES)]


def prints(slopes: dict[tuple[float, str], float], gains=None, a=0.733, vref=1.65, off=1.68) -> dict[str, float]:
    """A run's prints for first-order levels: per load, the offset level, VDD +- 50 mV and the VIN step."""
    gains = gains or {5.0: 2.5, 0.0: 2.5}
    out = {}
    for load in psrr.LOADS_PF:
        t = psrr.tag(load)
        up = off + slopes[(load, "plus")] * psrr.STEP_V
        down = off - slopes[(load, "minus")] * psrr.STEP_V
        vin = off + gains[load] * trim.STEP_V
        starts = (vref, off, up, down)
        for lvl, target in enumerate((off, up, down, vin)):
            for n, y in enumerate(decay(target, a, (starts[lvl] - target) * a)):
                out[f"psrr_l{t}_v{lvl}_y{n}"] = y
        out[f"psrr_l{t}_vref"] = vref
    return out


def figures(p: dict[str, float]) -> dict[str, float]:
    return {k: float(v) for k, v in (ln.split(" = ") for ln in psrr.figures(p, 4))}


def db(gain: float, slope: float) -> float:
    return 20 * math.log10(gain / abs(slope))


# ---- figures from prints

def test_each_load_and_sign_reads_its_hand_psrr():
    s = {(5.0, "plus"): 0.010, (5.0, "minus"): 0.008, (0.0, "plus"): -0.006, (0.0, "minus"): 0.004}
    f = figures(prints(s))
    for (load, sign), slope in s.items():
        assert f[f"dvout_dvdd_{psrr.tag(load)}_{sign}"] == pytest.approx(slope, rel=1e-6)
        assert f[f"psrr_{psrr.tag(load)}_{sign}_db"] == pytest.approx(db(2.5, slope), abs=1e-4)
    assert f["psrr_db"] == pytest.approx(db(2.5, 0.010), abs=1e-4)
    assert f["gain_5p"] == pytest.approx(2.5, rel=1e-6) and f["offset_5p_mv"] == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("worst", [(5.0, "plus"), (5.0, "minus"), (0.0, "plus"), (0.0, "minus")])
def test_the_lowest_over_loads_and_signs_in_every_order(worst):
    s = {k: 0.004 for k in [(5.0, "plus"), (5.0, "minus"), (0.0, "plus"), (0.0, "minus")]}
    s[worst] = -0.012
    f = figures(prints(s))
    assert f["psrr_db"] == pytest.approx(db(2.5, 0.012), abs=1e-4)
    assert f[f"psrr_{psrr.tag(worst[0])}_{worst[1]}_db"] == f["psrr_db"]


def test_each_load_is_judged_with_its_own_gain():
    s = {k: 0.005 for k in [(5.0, "plus"), (5.0, "minus"), (0.0, "plus"), (0.0, "minus")]}
    f = figures(prints(s, gains={5.0: 2.5, 0.0: 2.4}))
    assert f["psrr_0p_plus_db"] == pytest.approx(db(2.4, 0.005), abs=1e-4)
    assert f["psrr_db"] == f["psrr_0p_plus_db"] < f["psrr_5p_plus_db"]


@pytest.mark.parametrize("target, below", [(48.95, True), (49.05, False)])
def test_a_case_just_past_49_db_and_one_just_inside(target, below):
    slope = 2.5 / 10 ** (target / 20)
    s = {k: slope for k in [(5.0, "plus"), (5.0, "minus"), (0.0, "plus"), (0.0, "minus")]}
    f = figures(prints(s))
    assert f["psrr_db"] == pytest.approx(target, abs=1e-3)
    assert (f["psrr_db"] < 49) is below


def test_a_vout_that_does_not_move_is_not_a_pass():
    s = {k: 0.0 for k in [(5.0, "plus"), (5.0, "minus"), (0.0, "plus"), (0.0, "minus")]}
    with pytest.raises(psrr.PsrrError):
        psrr.figures(prints(s), 4)


def test_a_vin_step_that_does_not_decay_fails():
    p = prints({k: 0.005 for k in [(5.0, "plus"), (5.0, "minus"), (0.0, "plus"), (0.0, "minus")]})
    p["psrr_l0p_v3_y3"] = p["psrr_l0p_v3_y0"]
    with pytest.raises(psrr.PsrrError):
        psrr.figures(p, 4)


@pytest.mark.parametrize("drop", ["psrr_l5p_v1_y2", "psrr_l0p_v3_y0", "psrr_l0p_vref"])
def test_a_missing_print_fails(drop):
    p = prints({k: 0.005 for k in [(5.0, "plus"), (5.0, "minus"), (0.0, "plus"), (0.0, "minus")]})
    del p[drop]
    with pytest.raises(psrr.PsrrError):
        psrr.figures(p, 4)


@pytest.mark.parametrize("log", [
    "psrr_l5p_v0_y0 = 1.68\n",  # no psrr_done: cut short
    "psrr_l5p_v0_y0 = 1.6x8\npsrr_done = 1\n",
    "psrr_l5p_v0_y0 = nan\npsrr_done = 1\n",
    "psrr_l5p_v0_y0 = 1.68\npsrr_l5p_v0_y0 = 1.68\npsrr_done = 1\n",
])
def test_a_garbled_doubled_or_cut_short_run_fails(log):
    with pytest.raises(psrr.PsrrError):
        psrr.read(log)


def test_read_takes_the_benchs_lines():
    assert psrr.read("noise\npsrr_l5p_v0_y0 = 1.680000e+00\npsrr_done = 1\n") == {"psrr_l5p_v0_y0": 1.68}


# ---- the deck

def test_the_deck_steps_vdd_alone_inside_phi_and_holds_vref_clk_and_the_bias():
    text = psrr.deck(Path("h.spice"), Path("n.spice"), 4)
    vdd = next(ln for ln in text.splitlines() if ln.startswith("Vdd "))
    steps = re.findall(r"([\d.]+)u \{([^}]*)\}", vdd)
    assert [v for _, v in steps] == ["vdd", "vdd", "vdd+0.05", "vdd+0.05", "vdd-0.05", "vdd-0.05", "vdd"]
    # each step inside phi (CLK high from 1 to 2 us in every period), after the last sample of the level before
    for t, _ in steps[1::2]:
        inside = float(t) % trim.PERIOD_US
        assert 1.0 < inside < 2.0 and float(t) > trim.sample_times_us(0)[-1]
    assert "Vref vref 0 {vdd/2}" in text and "Ibias vdd ibias 10u" in text
    assert re.search(r"^Vclk clk 0 PULSE\(0 \{vdd\} ", text, re.M)
    assert text.count("tran ") == 2 and "alterparam cl_pf = 5" in text and "alterparam cl_pf = 0" in text


# ---- the bench in ngspice on the ideal cells

def ideal_figures(tmp_path: Path, k_plus: float, k_minus: float) -> dict[str, float]:
    """The bench on the ideal cells with the op-amp's input offset k_plus (VDD above 3.3 V) or k_minus (below) volts per
    volt of VDD, at the bench's own settings."""
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=3.3\n")
    cells = IDEAL.read_text()
    assert "G1 0 X INP INN 1m" in cells
    cells = cells.replace("G1 0 X INP INN 1m", f"BG 0 X I = 1m*(V(INP)-V(INN)+{k_plus:g}*max(V(VDD)-3.3,0)"
                                               f"+{k_minus:g}*min(V(VDD)-3.3,0))")
    text = psrr.deck(tmp_path / "header.spice", None, 4, [cells, SCHEMATIC.read_text()])
    assert simulator.of("psrr").option_line() in text.splitlines()
    return {k: float(v) for k, v in (ln.split(" = ") for ln in psrr.figures(psrr.read(trim.run(text, tmp_path,
                                                                                                   None, "psrr")), 4))}


def test_an_offset_that_follows_vdd_reads_55_db_within_half_a_db(tmp_path):
    k = 2.5 / 10 ** (55 / 20) / OFFSET_GAIN
    f = ideal_figures(tmp_path, k, k)
    assert f["psrr_db"] == pytest.approx(55, abs=0.5)
    for name in ("psrr_5p_plus_db", "psrr_5p_minus_db", "psrr_0p_plus_db", "psrr_0p_minus_db"):
        assert f[name] == pytest.approx(55, abs=0.5)


@pytest.mark.parametrize("k_plus, k_minus", [(2e-3, 5e-4), (5e-4, -2e-3)])
def test_each_sign_reads_its_own_coupling_in_both_orders(tmp_path, k_plus, k_minus):
    f = ideal_figures(tmp_path, k_plus, k_minus)
    for t in ("5p", "0p"):
        assert f[f"dvout_dvdd_{t}_plus"] == pytest.approx(OFFSET_GAIN * k_plus, rel=0.03)
        assert f[f"dvout_dvdd_{t}_minus"] == pytest.approx(OFFSET_GAIN * k_minus, rel=0.03)
    worst = max(abs(k_plus), abs(k_minus))
    assert f["psrr_db"] == pytest.approx(db(2.5, OFFSET_GAIN * worst), abs=0.3)


@pytest.mark.parametrize("move_v, resolved", [(0.9e-8, False), (1.1e-8, True)])
def test_a_move_just_under_the_resolution_is_not_read_and_one_just_over_is(move_v, resolved):
    slope = move_v / psrr.STEP_V
    p = prints({k: slope for k in [(5.0, "plus"), (5.0, "minus"), (0.0, "plus"), (0.0, "minus")]}, off=0.0, vref=0.0)
    if resolved:
        assert figures(p)["psrr_db"] == pytest.approx(db(2.5, slope), abs=0.01)
    else:
        with pytest.raises(psrr.PsrrError):
            psrr.figures(p, 4)
