"""Capacitor sizing of the switched-capacitor integrator (orctile.design.sizing).

Ratios and the charge equation: "Switched Capacitor Integrator Design and Simulations", section "Analysis of
the SC Integrator". Counts, trim and unit capacitor: architecture sections 5.1 to 5.3.
"""
import cmath
import math
from pathlib import Path

import pytest
import sympy as sp
from scipy.optimize import brentq

from orctile.design import sizing
from orctile.design.sizing import (
    SizingError,
    check_charge_equation,
    check_pole_ratio,
    check_unit_ff,
    choose_unit_counts,
    ci_over_cs,
    cs_over_cf,
    cs_units,
    f3db_hz,
    lf_gain,
    mim_side_um,
    report,
)

FS = 500e3
A_IDEAL = math.exp(-2 * math.pi * 25e3 / FS)
COMMITTED_REPORT = Path(sizing.__file__).resolve().parents[2] / "docs" / "sizing.md"


def test_pole_ratio_of_25k_pole_at_500k_clock_passes():
    assert check_pole_ratio(A_IDEAL) == A_IDEAL


@pytest.mark.parametrize("a", [0.730351, 0.730449])
def test_pole_ratio_just_inside_rounding_passes(a):
    assert check_pole_ratio(a) == a


@pytest.mark.parametrize("a", [0.730349, 0.730451])
def test_pole_ratio_just_outside_rounding_raises(a):
    with pytest.raises(SizingError):
        check_pole_ratio(a)


def test_cs_over_cf_is_the_lf_gain():
    assert cs_over_cf() == 2.5


def test_ci_over_cs_rounds_to_1_0837():
    assert round(ci_over_cs(A_IDEAL), 4) == 1.0837


def test_unit_counts_are_4_10_11():
    assert tuple(choose_unit_counts()) == (4, 10, 11)


def test_f3db_of_chosen_units_is_24_88_khz():
    # hand calculation: a = 11/15, cos(wT) = (1 + a^2 - 2 (1-a)^2) / (2a) = (314/225) / (22/15) = 157/165,
    # f = acos(157/165) * 500 kHz / (2 pi) = 24.88 kHz
    assert f3db_hz(11 / 15) == pytest.approx(24.88e3, abs=10)


def test_f3db_of_ideal_ratio_is_25_21_khz():
    assert f3db_hz(A_IDEAL) == pytest.approx(25.21e3, abs=10)


def _f3db_numeric(a: float) -> float:
    """Solve |1 - a| / |e^(jwT) - a| = 1/sqrt(2) for w in (0, pi/T); return w / (2 pi) in Hz."""
    T = 1 / FS

    def excess(w):
        return abs(1 - a) / abs(cmath.exp(1j * w * T) - a) - 1 / math.sqrt(2)

    w = brentq(excess, 1e-9, math.pi / T, xtol=1e-9, rtol=1e-14)
    return w / (2 * math.pi)


@pytest.mark.parametrize("a", [11 / 15, A_IDEAL])
def test_f3db_matches_numeric_solve(a):
    assert f3db_hz(a) == pytest.approx(_f3db_numeric(a), rel=1e-6)


@pytest.mark.parametrize("a", [0.0, 1.0, -0.2, 1.3])
def test_f3db_outside_open_unit_interval_raises(a):
    with pytest.raises(SizingError):
        f3db_hz(a)


@pytest.mark.parametrize("code, units", [(0, 9.5), (4, 10.0), (7, 10.375)])
def test_cs_units_of_trim_codes(code, units):
    assert cs_units(code) == units


def test_every_trim_step_is_1_25_percent_of_nominal():
    nominal = cs_units(4)
    for code in range(1, 8):
        assert (cs_units(code) - cs_units(code - 1)) / nominal * 100 == pytest.approx(1.25, abs=1e-12)


@pytest.mark.parametrize("code", [8, -1])
def test_trim_code_outside_0_to_7_raises(code):
    with pytest.raises(SizingError):
        cs_units(code)


@pytest.mark.parametrize("K", [10.0, 1e3, 1e5])
def test_lf_gain_is_the_finite_k_formula(K):
    assert lf_gain(K, 10, 4, 11) == pytest.approx(K * 10 / (10 + (K + 1) * 4), rel=1e-12)


def test_lf_gain_tends_to_2_5_for_large_k():
    assert lf_gain(1e12, 10, 4, 11) == pytest.approx(2.5, rel=1e-9)


def test_lf_gain_at_76_db_matches_hand_calculation():
    # hand calculation: K = 10^(76/20) = 6309.5734; K * 10 = 63095.734;
    # 10 + (K + 1) * 4 = 25252.294; 63095.734 / 25252.294 = 2.498614
    assert lf_gain(10 ** (76 / 20), 10, 4, 11) == pytest.approx(2.498614, abs=1e-6)


def test_charge_equation_returns_closed_form():
    K, cs, cf, cp = sp.symbols("K C_S C_F C_P", positive=True)
    assert sp.simplify(check_charge_equation() - K * cs / (cs + cp + (K + 1) * cf)) == 0


@pytest.mark.parametrize("cu_ff", [79.9, 150.1])
def test_unit_outside_80_to_150_ff_raises(cu_ff):
    with pytest.raises(SizingError):
        check_unit_ff(cu_ff)


@pytest.mark.parametrize("cu_ff", [80.0, 150.0])
def test_unit_at_range_ends_passes(cu_ff):
    assert check_unit_ff(cu_ff) == cu_ff


def test_mim_side_of_100_ff_gives_100_ff():
    s = mim_side_um(100)
    # hand calculation with the kit's typical cap_cmim: 1.5 fF/um2 of area and 0.04 fF/um of perimeter
    assert s * s * 1.5 + 4 * s * 0.04 == pytest.approx(100, abs=0.5)


def test_report_first_line_names_the_command():
    assert "python -m orctile.design.sizing" in report().splitlines()[0]


def test_main_writes_the_report(tmp_path):
    path = sizing.main(tmp_path / "s.md")
    assert path == tmp_path / "s.md"
    assert path.read_text() == report()


def test_committed_report_is_current():
    assert COMMITTED_REPORT.read_text() == report()


# ------------------------------------------------------------------------------------------------- measured C_P

CP_HEADER = "corner,cp_ff,cs_ff,cf_ff,ci_ff,total_ff"


def _cp_fixture(tmp_path, rows, first="# generated by a test", header=CP_HEADER):
    path = tmp_path / "cp.csv"
    path.write_text("\n".join([first, header, *rows]) + "\n")
    return path


def _rows(tt=480.0, slow_hot=470.0, fast_cold=490.0):
    return [f"{c},{v},1000,400,1100,{v + 2500}" for c, v in
            (("tt", tt), ("slow_hot", slow_hot), ("fast_cold", fast_cold))]


def _top_fixture(tmp_path, tt=2980.0, slow_hot=2970.0, fast_cold=2990.0, first="# generated by a test"):
    path = tmp_path / "cp_top.csv"
    rows = [f"{c},{v},0.5" for c, v in (("tt", tt), ("slow_hot", slow_hot), ("fast_cold", fast_cold))]
    path.write_text("\n".join([first, "corner,top_total_ff,top_spread_pct", *rows]) + "\n")
    return path


def test_measured_cp_takes_the_largest_corner_whichever_it_is(tmp_path):
    # C_P on the top = the top's total less C_S + C_F + C_I of the cells' bench (1000 + 400 + 1100 = 2500 fF)
    cp = _cp_fixture(tmp_path, _rows())
    assert sizing.measured_cp(cp, _top_fixture(tmp_path)) == ("fast_cold", 490.0)
    assert sizing.measured_cp(cp, _top_fixture(tmp_path, fast_cold=2970.0, slow_hot=2990.0)) == ("slow_hot", 490.0)


def test_top_cp_is_the_tops_total_less_the_three_capacitors_at_each_corner(tmp_path):
    rows = ["tt,480,1000,400,1100,2980", "slow_hot,470,1100,450,1200,3220", "fast_cold,490,900,360,1000,2750"]
    got = sizing.top_cp(_cp_fixture(tmp_path, rows), _top_fixture(tmp_path, 2977.0, 3222.0, 2731.0))
    assert got == pytest.approx({"tt": 477.0, "slow_hot": 472.0, "fast_cold": 471.0})


@pytest.mark.parametrize("first, rows, says", [
    ("# run", None, "cp_top.csv"),  # the fixture is missing
    ("corner,top_total_ff", ["tt,2980,0.5", "slow_hot,2970,0.5", "fast_cold,2990,0.5"], "line 1"),
    ("# run", ["tt,2980,0.5", "slow_hot,2970,0.5"], "no row for fast_cold"),
    ("# run", ["tt,29x0,0.5", "slow_hot,2970,0.5", "fast_cold,2990,0.5"], "line 3"),
    ("# run", ["tt,2400,0.5", "slow_hot,2970,0.5", "fast_cold,2990,0.5"], "negative"),  # under C_S + C_F + C_I
])
def test_garbled_or_short_top_fixture_fails(tmp_path, first, rows, says):
    top = tmp_path / "cp_top.csv"
    if rows is not None:
        top.write_text("\n".join([first, "corner,top_total_ff,top_spread_pct", *rows]) + "\n")
    with pytest.raises(SizingError, match=says):
        sizing.measured_cp(_cp_fixture(tmp_path, _rows()), top)


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(SizingError, match="cp.csv"):
        sizing.measured_cp(tmp_path / "cp.csv")


@pytest.mark.parametrize("first, header, rows, says", [
    ("corner,cp_ff", CP_HEADER, _rows(), "line 1"),  # no comment naming the run
    ("# run", "corner,cs_ff,cf_ff,ci_ff,total_ff", _rows(), "header"),  # no cp_ff column
    ("# run", CP_HEADER, _rows()[:2] + ["fast_cold,4x0,1000,400,1100,2990"], "line 5"),
    ("# run", CP_HEADER, _rows()[:2] + ["fast_cold,nan,1000,400,1100,2990"], "line 5"),
    ("# run", CP_HEADER, _rows()[:2] + ["fast_cold,490,1000,400,1100"], "line 5"),  # a cell short
    ("# run", CP_HEADER, _rows() + ["tt,500,1000,400,1100,3000"], "line 6"),  # a corner twice
])
def test_garbled_fixture_fails(tmp_path, first, header, rows, says):
    with pytest.raises(SizingError, match=says):
        sizing.measured_cp(_cp_fixture(tmp_path, rows, first, header))


@pytest.mark.parametrize("drop", ["tt", "slow_hot", "fast_cold"])
def test_fixture_without_a_corner_fails(tmp_path, drop):
    rows = [r for r in _rows() if not r.startswith(drop + ",")]
    with pytest.raises(SizingError, match=f"no row for {drop}"):
        sizing.measured_cp(_cp_fixture(tmp_path, rows))


@pytest.mark.parametrize("cp_ff, units", [(449.9, 25), (450.1, 26), (549.9, 26), (550.1, 27)])
def test_cp_just_past_a_half_unit_boundary_changes_the_count(cp_ff, units):
    # C_C = 10 + 11 + C_P / 100 fF rounded: 4.499 -> 4, 4.501 -> 5, 5.499 -> 5, 5.501 -> 6
    assert sizing.cc_units(cp_ff) == units


def test_cc_count_comes_from_the_committed_fixture():
    corner, cp_ff = sizing.measured_cp()
    assert corner in sizing.CORNERS
    assert sizing.array_groups()["CC"] == sizing.cc_units(cp_ff) == 21 + math.floor(cp_ff / sizing.CU_FF + 0.5)


def test_prediction_uses_each_corners_k_and_cp():
    # hand calculation at tt from the fixtures: K = 10^(dB/20), H(1) = K 1000 / (1000 + C_P + (K+1) 400)
    _, dc = sizing.read_corners(sizing.DC_GAIN_FIXTURE, ("dc_gain_db",))
    _, cp = sizing.read_corners(sizing.CP_FIXTURE, sizing.CP_FIGURES)
    for row in sizing.prediction():
        K, c = 10 ** (dc[row["corner"]]["dc_gain_db"] / 20), cp[row["corner"]]["cp_ff"]
        assert row["gain_drawn"] == pytest.approx(K * 1000 / (1000 + c + (K + 1) * 400), rel=1e-12)
        assert row["a_drawn"] == pytest.approx((K + 1) * 1100 / (1000 + c + (K + 1) * 1500), rel=1e-12)
        assert row["f3db_drawn_khz"] == pytest.approx(f3db_hz(row["a_drawn"]) / 1e3, rel=1e-12)
