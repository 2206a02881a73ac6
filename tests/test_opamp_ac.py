"""benches/opamp_ac.sp against analytic one-pole amplifiers: the deck with a VCCS + RC subcircuit in place of
opamp_miller must read its known DC gain and GBW within 1 %, the output levels VREF -+1.25 V, the lower swing gain in
both orders, and a known supply current with its sign; a deck with no op-amp prints no figure. Then the bench on the
schematic at tt, against the sizing's prediction."""
import math
import re
from pathlib import Path

import pytest

from orctile.design import gmid, opamp
from orctile.tech import kit_root

import bench_deck

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
VDD = 3.3


def run_bench(tmp_path: Path, cells: str, bench: str = "opamp_ac", vdd: float = VDD) -> tuple[dict, str]:
    """The bench deck with the kit's typical HV MOS and MIM models, .param vdd and `cells` in place of signoff's
    header and netlist; returns (figures printed once each as 'name = number', log)."""
    models = kit_root() / "libs.tech/ngspice/models"
    header = [f".lib {models / 'cornerMOShv.lib'} mos_tt", f".lib {models / 'cornerCAP.lib'} cap_typ", ".temp 27",
              f".param vdd={vdd}"]
    return bench_deck.run_deck(tmp_path, bench, header, cells, FIGURE)


def one_pole(gm: float, r: float, c: float, slope: float = 0.0, r_supply: float = 33e3) -> str:
    """opamp_miller as a VCCS gm (times 1 + slope (V(OUT) - VDD/2), a gain that changes along the swing) into R || C
    to VSS; the gain follows V(OUT) through a 1e6 s low-pass, so that at 1 Hz it adds no output conductance;
    r_supply from VDD to VSS and 10 kOhm from IBIAS to VSS draw a known supply current."""
    return f""".subckt opamp_miller INP INN OUT VDD VSS IBIAS
Bgm VSS OUT I = {gm} * v(INP, INN) * (1 + {slope} * (v(SLOW) - {VDD / 2}))
Eslow BUF VSS OUT VSS 1
Rslow BUF SLOW 1e9
Cslow SLOW VSS 1e-3
Rout OUT VSS {r}
Cout OUT VSS {c}
Rsupply VDD VSS {r_supply}
Rbias IBIAS VSS 10k
.ends opamp_miller"""


@pytest.mark.parametrize("gm, r, c", [(1e-3, 10e6, 15.9e-12), (2e-4, 5e6, 3.2e-12)])
def test_one_pole_amplifier_reads_its_gain_and_gbw(tmp_path, gm, r, c):
    """Hand calculation: A0 = gm R; GBW = A0/(2 pi R C) (the |A| = 1 crossing of a one-pole amplifier with A0 >>
    1); the swing ends with the same gain, at A0/(1 + A0) (VREF -+ 1.25 V) for an output referred to VSS (the
    follower's error); supply current 3.3 V/33 kOhm + IBIAS 10 uA = 110 uA."""
    f, log = run_bench(tmp_path, one_pole(gm, r, c))
    a0 = gm * r
    gbw_mhz = a0 / (2 * math.pi * r * c) * math.sqrt(1 - 1 / a0 ** 2) / 1e6
    assert 10 ** (f["dc_gain_db"] / 20) == pytest.approx(a0, rel=0.01), log
    assert f["gbw_mhz"] == pytest.approx(gbw_mhz, rel=0.01)
    assert 10 ** (f["gain_swing_db"] / 20) == pytest.approx(a0, rel=0.01)
    follow = a0 / (1 + a0)
    assert f["vout_lo_v"] == pytest.approx(follow * (VDD / 2 - 1.25), abs=1e-4)
    assert f["vout_hi_v"] == pytest.approx(follow * (VDD / 2 + 1.25), abs=1e-4)
    assert f["vout_mid_v"] == pytest.approx(follow * VDD / 2, abs=1e-4)
    assert f["idd_ua"] == pytest.approx(VDD / 33e3 * 1e6 + 10, rel=0.01)


@pytest.mark.parametrize("slope, low_end", [(0.4, True), (-0.4, False)])
def test_swing_gain_is_the_lower_end_in_both_orders(tmp_path, slope, low_end):
    """A gain 1 + slope (V(OUT) - VREF): at VREF -+1.25 V it is 1 -+ 0.5 (slope 0.4) or 1 +- 0.5 (slope -0.4), so
    the swing gain is A0/2 at the low end in one order and at the high end in the other."""
    f, log = run_bench(tmp_path, one_pole(1e-3, 10e6, 15.9e-12, slope))
    a0 = 1e4
    lo, hi = 10 ** (f["gain_lo_db"] / 20), 10 ** (f["gain_hi_db"] / 20)
    assert (lo, hi) == (pytest.approx(a0 / 2 if low_end else 1.5 * a0, rel=0.01),
                        pytest.approx(1.5 * a0 if low_end else a0 / 2, rel=0.01)), log
    assert f["gain_swing_db"] == pytest.approx(min(f["gain_lo_db"], f["gain_hi_db"]), abs=1e-6)
    assert 10 ** (f["gain_swing_db"] / 20) == pytest.approx(a0 / 2, rel=0.01)


def test_gain_one_percent_off_reads_off(tmp_path):
    """The 1 % band tells 2 % apart: gm 2 % high reads A0 2 % high."""
    f, _ = run_bench(tmp_path, one_pole(1.02e-3, 10e6, 15.9e-12))
    assert 10 ** (f["dc_gain_db"] / 20) != pytest.approx(1e4, rel=0.01)


def test_bench_without_the_op_amp_prints_no_figure(tmp_path):
    f, log = run_bench(tmp_path, "* no opamp_miller subcircuit here")
    assert not any(isinstance(v, float) for v in f.values()), f
    assert re.search(r"error", log, re.I), log


def test_bench_on_the_schematic_meets_the_targets_and_the_prediction(tmp_path):
    """The schematic at tt: DC gain over 76 dB, within 3 dB of the sizing's prediction; GBW within 15 % of gm1/(2 pi
    Cc) predicted (the second pole and the table's interpolation); swing gain over 60 dB; current under 200 uA."""
    f, log = run_bench(tmp_path, opamp.SCHEMATIC.read_text())
    tt = next(c for c in gmid.corners() if c.name == "tt")
    pr = opamp.predict(opamp.size(), gmid.read_table(), tt)
    assert f["dc_gain_db"] >= 76 and abs(f["dc_gain_db"] - pr.dc_gain_db) < 3, log
    assert f["gbw_mhz"] == pytest.approx(pr.gbw_hz / 1e6, rel=0.15)
    assert f["gain_swing_db"] >= 60
    assert 100 < f["idd_ua"] <= 200
