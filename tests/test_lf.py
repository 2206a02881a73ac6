"""The calibration routine (orctile.design.trim) and the lf bench's measure (orctile.measure.lf): levels, poles, the
load farther from the window's centre in both orders (IR6), the code at both ends of its range (DR12), prints that
are missing or garbled, and the whole routine in ngspice on bench-only ideal cells (tests/cases/integrator), where
C_I/(C_F + C_I) = 11/15 and the gain is 2.5 at code 4: gain within 1e-3, f3db within 0.2 % of 24.88 kHz, and a
sampling instant moved 50 ns into phi-bar reads differently (IR5)."""
import math
import re
from pathlib import Path

import pytest

from orctile.design import sizing, trim
from orctile.measure import lf

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "integrator" / "ideal_cells.spice"
SCHEMATIC = ROOT / "cells" / "sc_integrator.spice"
A_UNITS = 11 / 15  # C_I/(C_F + C_I) of 4, 10, 11 units
F3DB_KHZ = sizing.f3db_hz(A_UNITS) / 1e3  # 24.8816 kHz


def geometric(level: float, a: float, first: float, n: int = trim.SAMPLES) -> list[float]:
    """Samples of a first-order decay towards `level`, the first `first` away from it."""
    return [level + first * a ** k for k in range(n)]


# ---- levels and poles

def test_level_of_a_first_order_decay_is_exact():
    value, a = lf.level(geometric(2.1, 0.73, 0.2))
    assert value == pytest.approx(2.1, abs=1e-12) and a == pytest.approx(0.73, abs=1e-12)
    value, a = lf.level(geometric(1.2, 0.73, -0.2))  # a falling level
    assert value == pytest.approx(1.2, abs=1e-12)


def test_level_with_a_given_ratio():
    value, a = lf.level(geometric(1.7, 0.7, 0.01), 0.7)
    assert value == pytest.approx(1.7, abs=1e-12) and a == 0.7


@pytest.mark.parametrize("y", [[1.0, 1.1, 1.2, 1.3],  # growing: d3/d1 = 1
                               [1.0, 1.2, 1.3, 1.2],  # turning back: d3/d1 < 0
                               [1.0, 1.0, 1.1, 1.2],  # d1 = 0
                               [1.0, 1.1, 1.2]])  # three samples
def test_level_that_does_not_decay_fails(y):
    with pytest.raises(lf.LfError):
        lf.level(y)


def test_level_just_inside_and_just_past_a_ratio_of_one():
    lf.level([0.0, 0.1, 0.2, 0.2999])  # d3/d1 = 0.999
    with pytest.raises(lf.LfError):
        lf.level([0.0, 0.1, 0.2, 0.3001])


def test_f3db_of_11_15_is_the_sizing_reports():
    assert lf.f3db_khz(A_UNITS) == pytest.approx(24.8816, abs=1e-3)
    # a one-period error in a (a^2 for a) would read about twice as far from fs/2
    assert abs(lf.f3db_khz(A_UNITS ** 2) - 24.88) > 10
    for a in (0.0, 1.0, -0.2):
        with pytest.raises(lf.LfError):
            lf.f3db_khz(a)


# ---- the load that is printed (IR6)

def test_farther_from_centre_in_both_orders():
    assert lf.farther({0.0: 2.56, 5.0: 2.48}, 2.5) == (0.0, 2.56)
    assert lf.farther({0.0: 2.48, 5.0: 2.56}, 2.5) == (5.0, 2.56)
    assert lf.farther({0.0: 24.1, 5.0: 25.5}, 25.0) == (0.0, 24.1)
    assert lf.farther({0.0: 25.5, 5.0: 24.1}, 25.0) == (5.0, 24.1)
    assert lf.farther({0.0: 2.49, 5.0: 2.51}, 2.5)[0] == 5.0  # a tie takes the heavier load
    with pytest.raises(lf.LfError):
        lf.farther({}, 2.5)


def test_window_centres_come_from_the_specification(tmp_path):
    assert lf.window_centre("gain_lf") == pytest.approx(2.5)
    assert lf.window_centre("pole_3db") == pytest.approx(25.0)
    with pytest.raises(lf.LfError):
        lf.window_centre("sfdr_5k")  # one-sided
    with pytest.raises(lf.LfError):
        lf.window_centre("gain_lf", tmp_path / "missing.toml")
    (tmp_path / "bad.toml").write_text("[[spec]\nname =")
    with pytest.raises(lf.LfError):
        lf.window_centre("gain_lf", tmp_path / "bad.toml")


# ---- the code

def test_code_from_two_gains():
    step = 2.5 / 80  # 1.25 % of the nominal gain a code
    c = trim.choose(2.5 - 0.7 * step, 2.5 - 4.7 * step)
    assert (c.code, c.at_end) == (5, False) and c.step == pytest.approx(step)
    assert trim.choose(2.5 + 1.2 * step, 2.5 - 2.8 * step).code == 3


def test_code_just_either_side_of_half_a_step():
    step = 0.03
    assert trim.choose(2.5 - 0.49 * step, 2.5 - 4.49 * step).code == 4
    assert trim.choose(2.5 - 0.51 * step, 2.5 - 4.51 * step).code == 5


def test_gain_curve_that_never_enters_the_window_ends_at_an_end_code():
    """DR12: too low at every code (needs code 10.7) and too high at every code (needs -2.3)."""
    low = trim.choose(2.3, 2.3 - 4 * 0.03)
    assert (low.code, low.at_end) == (7, True)
    high = trim.choose(2.7, 2.7 - 4 * 0.03)
    assert (high.code, high.at_end) == (0, True)
    inside, past = trim.choose(2.5 - 3.4 * 0.03, 2.5 - 7.4 * 0.03), trim.choose(2.5 - 3.6 * 0.03, 2.5 - 7.6 * 0.03)
    assert (inside.code, inside.at_end, past.code, past.at_end) == (7, False, 7, True)  # 7.4 and 7.6 wanted


def test_gain_that_does_not_rise_with_the_code_fails():
    with pytest.raises(trim.TrimError):
        trim.choose(2.4, 2.5)
    with pytest.raises(trim.TrimError):
        trim.choose(2.4, 2.4)


# ---- what the routine prints

def prints(off5=1.68, off0=1.72, g4=2.47, g0=2.35, g5c=2.49, g0c=2.495, a5=0.735, a0=0.73, code=None, vref=1.65):
    """The routine's prints for a first-order integrator with these gains, offsets and poles."""
    s = trim.STEP_V
    choice = trim.choose(g4, g0)
    levels = {(1, 0): (off5, a5, -0.03), (1, 1): (off5 + g4 * s, a5, -0.1), (1, 2): (off5 - g0 * s, a5, 0.3),
              (2, 0): (off5 + g5c * s, a5, -0.2), (3, 0): (off0, a0, 0.05), (3, 1): (off0 - g0c * s, a0, 0.2)}
    out = {f"lf_t{t}_l{lv}_y{n}": y for (t, lv), (value, a, first) in levels.items()
           for n, y in enumerate(geometric(value, a, first))}
    out.update(lf_code=choice.code if code is None else code, lf_at_end=int(choice.at_end), lf_vref=vref, lf_done=1)
    return out


def test_figures_of_a_first_order_integrator():
    f = lf.figures(prints(), 2.5, 25.0)
    assert f.gain_untrimmed == pytest.approx(2.47) and f.gain_code0 == pytest.approx(2.35)
    assert (f.gain_5p, f.gain_0p) == (pytest.approx(2.49), pytest.approx(2.495))
    assert f.gain == pytest.approx(2.49)  # farther from 2.5 of the two loads
    assert f.f3db_5p_khz == pytest.approx(lf.f3db_khz(0.735)) and f.f3db_0p_khz == pytest.approx(lf.f3db_khz(0.73))
    assert f.f3db_khz == lf.farther({5.0: f.f3db_5p_khz, 0.0: f.f3db_0p_khz}, 25.0)[1]
    assert f.offset_5p_mv == pytest.approx(30.0) and f.offset_0p_mv == pytest.approx(70.0)
    assert f.offset_mv == pytest.approx(70.0)
    assert (f.trim_code, f.trim_at_end) == (trim.choose(2.47, 2.35).code, 0)


def test_figures_print_the_load_farther_from_the_centre_in_both_orders():
    assert lf.figures(prints(g5c=2.53, g0c=2.49), 2.5, 25.0).gain == pytest.approx(2.53)
    assert lf.figures(prints(g5c=2.49, g0c=2.53), 2.5, 25.0).gain == pytest.approx(2.53)


def test_a_code_other_than_the_samples_give_fails():
    p = prints()
    with pytest.raises(lf.LfError):
        lf.figures(prints(code=p["lf_code"] + 1), 2.5, 25.0)


@pytest.mark.parametrize("drop", ["lf_t3_l1_y3", "lf_t1_l0_y0", "lf_code", "lf_vref"])
def test_a_missing_print_fails(drop):
    p = prints()
    del p[drop]
    with pytest.raises(lf.LfError):
        lf.figures(p, 2.5, 25.0)


def test_read_takes_the_routines_lines_and_fails_on_garbled_ones():
    good = "lf_g4 = 2.4900000000e+00\nnoise = 3\nlf_code = 4.0000000000e+00\nlf_done = 1\n"
    assert trim.read(good) == {"lf_g4": 2.49, "lf_code": 4.0, "lf_done": 1.0}
    for bad in ("lf_g4 = 2.49x\nlf_done = 1\n", "lf_g4 = nan\nlf_done = 1\n", "lf_g4 = 1\nlf_g4 = 2\nlf_done = 1\n",
                "lf_g4 = 2.49\n", ""):
        with pytest.raises(trim.TrimError):
            trim.read(bad)


def test_schedule_steps_vin_in_phi_bar_and_the_code_in_phi():
    """CLK falls at 0, 2, 4 ... us (phi-bar's start) and rises 1 us later; the samples close each phi-bar."""
    for level in range(3):
        start = trim.level_us(level)
        assert (start + trim.VIN_AFTER_FALL_US) % trim.PERIOD_US < trim.PERIOD_US / 2  # phi-bar
        assert (start + trim.CODE_AFTER_FALL_US) % trim.PERIOD_US > trim.PERIOD_US / 2  # phi
        for t in trim.sample_times_us(level):
            assert t % trim.PERIOD_US == pytest.approx(trim.PERIOD_US / 2 - trim.SAMPLE_BEFORE_RISE_NS * 1e-3)
            assert start + trim.PERIOD_US < t < trim.level_us(level + 1) + trim.PERIOD_US  # before the next step lands


# ---- the routine in ngspice on ideal cells

def ideal_run(tmp_path: Path, sample_after_fall_ns=None, edit=None) -> dict[str, float]:
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=3.3\n")
    cells = IDEAL.read_text()
    cells = edit(cells) if edit else cells
    text = trim.deck(tmp_path / "header.spice", None, sample_after_fall_ns, [cells, SCHEMATIC.read_text()])
    return trim.read(trim.run(text, tmp_path))


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return ideal_run(tmp_path_factory.mktemp("ideal"))


def test_ideal_switch_table_reads_a_of_11_15_and_gain_2_5(ideal):
    """The integrator's switch table on ideal cells (design review IR2): gain 2.5 and the pole of a = 11/15."""
    f = lf.figures(ideal, 2.5, 25.0)
    assert f.gain_5p == pytest.approx(2.5, abs=1e-3) and f.gain_0p == pytest.approx(2.5, abs=1e-3)
    assert f.f3db_5p_khz == pytest.approx(F3DB_KHZ, rel=2e-3) and f.f3db_0p_khz == pytest.approx(F3DB_KHZ, rel=2e-3)
    assert (f.trim_code, f.trim_at_end) == (4, 0)
    assert abs(f.offset_mv) < 0.01  # ideal switches throw no charge


@pytest.mark.xfail(strict=True, reason="listed miss (docs/review.md): at the lf bench's setting (KLU, trapezoidal, "
                   "orctile.design.simulator) the ideal switches' steps ring and the deck reads the trim step 0.28 % "
                   "low (0.031162 against 0.03125); Gear reads it within 0.01 %. On the extracted top the setting lies "
                   "within its bounds of the reference at every corner (docs/simulator.md)")
def test_ideal_switch_table_reads_the_trim_step_of_one_sub_unit(ideal):
    f = lf.figures(ideal, 2.5, 25.0)
    assert f.trim_step == pytest.approx(2.5 / 80, rel=2e-3)  # one sub-unit of 80 in C_S's 10 units


def test_control_block_and_reader_agree_on_the_code(ideal):
    assert ideal["lf_code"] == 4 and ideal["lf_at_end"] == 0
    assert ideal["lf_g4"] == pytest.approx(lf.figures(ideal, 2.5, 25.0).gain_untrimmed, abs=1e-6)


def test_sampling_50_ns_into_phi_bar_reads_differently(ideal, tmp_path):
    """IR5: phi-bar starts 15 ns after CLK falls in the ideal clock; 50 ns later the one-pole op-amp (10 MHz) has not
    settled, so the samples read several mV off the end-of-phi-bar ones; a sample 5 ns before the CLK edge agrees."""
    early = ideal_run(tmp_path / "early", 65)
    late = ideal_run(tmp_path / "late", 995)
    for n in range(trim.SAMPLES):
        key = f"lf_t2_l0_y{n}"
        assert abs(early[key] - ideal[key]) > 5e-3
        assert late[key] == pytest.approx(ideal[key], abs=1e-4)


@pytest.mark.parametrize("cs_ff, code", [("800f", 7), ("1000f", 0)])
def test_routine_ends_at_an_end_code_when_the_window_is_out_of_reach(tmp_path, cs_ff, code):
    """DR12 in ngspice: C_S's whole units at 8 or 10 (gain about 2.27 or 2.73 at code 4) need codes past 0..7; the
    routine prints the end code, at_end 1 and the gain there, and the reader agrees."""
    p = ideal_run(tmp_path, edit=lambda text: text.replace("CCS CS_TOP CS_BOT 900f", f"CCS CS_TOP CS_BOT {cs_ff}"))
    f = lf.figures(p, 2.5, 25.0)
    assert (p["lf_code"], p["lf_at_end"], f.trim_code, f.trim_at_end) == (code, 1, code, 1)
    assert not 2.45 <= f.gain <= 2.55


def test_a_failed_run_raises(tmp_path):
    with pytest.raises(trim.TrimError):
        ideal_run(tmp_path, edit=lambda text: text.replace(".subckt tgate", ".subckt tgate_gone"))


# ---- the switch table of cells/sc_integrator.spice (design review IR1, IR2)

def switches(text: str) -> dict[str, tuple[set[str], str, str]]:
    """Each tgate or tgate_sum instance: ({A, B}, C, CB)."""
    out = {}
    for line in text.splitlines():
        t = line.split()
        if t and t[0].startswith("X") and t[-1] in ("tgate", "tgate_sum"):
            out[t[0]] = ({t[1], t[2]}, t[3], t[4])
    return out


def phase_of(table, a: str, b: str) -> str:
    found = [c for nets, c, _ in table.values() if nets == {a, b}]
    assert len(found) == 1, f"{len(found)} switches between {a} and {b}"
    return found[0]


def test_each_switch_is_on_its_phase():
    table = switches(SCHEMATIC.read_text())
    assert phase_of(table, "VIN", "V1") == "PHI"  # VIN sampled in phi ...
    assert phase_of(table, "V2", "VREF") == "PHIP"  # ... on a plate held by phi-prime, which opens first (IR1)
    assert phase_of(table, "V1", "VREF") == "PHIBAR"
    assert phase_of(table, "V2", "SUM") == "PHIBARP"  # the summing side opens before phi-bar
    assert phase_of(table, "CFT", "VREF") == "PHI"  # C_F on both plates (IR2)
    assert phase_of(table, "CFB", "VREF") == "PHI"
    assert phase_of(table, "CFT", "SUM") == "PHIBARP"
    assert phase_of(table, "CFB", "VOUT") == "PHIBAR"
    assert phase_of(table, "INP", "VREF") == "PHIP"  # the mirror, in step with C_S's summing-side reset
    complement = {"PHI": "PHIB", "PHIP": "PHIPB", "PHIBAR": "PHIBARB", "PHIBARP": "PHIBARPB"}
    assert all(cb == complement[c] for _, c, cb in table.values())
    assert len(table) == 9


def test_switch_table_reader_catches_a_swapped_phase():
    text = SCHEMATIC.read_text().replace("XSV2REF V2 VREF PHIP PHIPB", "XSV2REF V2 VREF PHI PHIB")
    with pytest.raises(AssertionError):
        assert phase_of(switches(text), "V2", "VREF") == "PHIP"


def test_top_plates_face_the_summing_node_or_its_mirror():
    line = next(l for l in SCHEMATIC.read_text().splitlines() if l.split() and l.split()[-1] == "cap_array")
    nets = line.split()[1:-1]
    ports = ("CS_TOP CS_BOT CF_TOP CF_BOT CI_TOP CI_BOT CC_TOP CC_BOT CSF_TOP CSF_BOT CT0_TOP CT0_BOT CT1_TOP CT1_BOT "
             "CT2_TOP CT2_BOT DUM").split()
    plates = dict(zip(ports, nets))
    assert plates["CS_TOP"] == plates["CSF_TOP"] == "V2" and plates["CF_TOP"] == "CFT" and plates["CI_TOP"] == "SUM"
    assert plates["CC_TOP"] == "INP" and plates["CS_BOT"] == plates["CSF_BOT"] == "V1"
    assert {plates[f"CT{i}_BOT"] for i in range(3)} == {"V1"}
    assert re.search(r"^\.subckt sc_integrator VDD VSS VREF IBIAS CLK VIN VOUT TRIM2 TRIM1 TRIM0$",
                     SCHEMATIC.read_text(), re.M)
