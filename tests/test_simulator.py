"""The switched benches' simulator settings (orctile.design.simulator) and the study's judgement
(orctile.views.simulator; issue 21, architecture section 10): bounds just inside and just past, the worst of unequal
differences in both orders, missing and garbled inputs that fail, each bench's deck carrying its setting, and the
committed study holding each bench's setting sound."""
import math
import re
from pathlib import Path

import pytest

from orctile.design import simulator, trim
from orctile.measure import fit, psrr, sine
from orctile.views import simulator as study

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "tests" / "cases" / "simulator" / "study.csv"
STUDY_PSRR = ROOT / "tests" / "cases" / "simulator" / "study_psrr.csv"  # the psrr bench's, on the mended top
COLUMNS = "bench,corner,setting,cpu_s,error"


def rows(bench, figure, ref, cand, corners=("tt", "fast_cold"), cand_error="", extra=None):
    """Reference and candidate rows of one figure; `ref` and `cand` give a value per corner."""
    out = []
    for i, c in enumerate(corners):
        base = {"bench": bench, "corner": c, "cpu_s": "10", **(extra or {})}
        for f in study.BOUNDS[bench]:
            base.setdefault(f, "1.0")
        out.append({**base, "setting": "reference", "error": "", figure: str(ref[i])})
        out.append({**base, "setting": "cand", "cpu_s": "5", "error": cand_error, figure: str(cand[i])})
    return out


# ---- settings

def test_option_line_and_name():
    s = simulator.Settings("klu", "trap", 2e-4, 50)
    assert s.option_line() == ".option klu method=trap reltol=0.0002"
    assert s.name == "klu-trap-2e-04-50n"


@pytest.mark.parametrize("args", [("umfpack", "gear", 2e-4, 10), ("klu", "euler", 2e-4, 10), ("klu", "gear", 0.5, 10),
                                  ("klu", "gear", 2e-4, 0)])
def test_a_setting_ngspice_would_not_take_as_meant_fails(args):
    with pytest.raises(simulator.SettingsError):
        simulator.Settings(*args)


def test_a_bench_without_a_setting_fails():
    with pytest.raises(simulator.SettingsError):
        simulator.of("noise_nokit")


def test_the_reference_is_tighter_than_every_bench_setting():
    for bench, s in simulator.BENCHES.items():
        ref = simulator.reference(bench)
        assert (ref.solver, ref.method) == ("sparse", "gear")
        assert ref.reltol < s.reltol and ref.tmax_ns < s.tmax_ns


# ---- each switched bench's deck carries its setting

def _trans(text):
    return [ln for ln in text.splitlines() if re.match(r"^\.?tran\s", ln.strip())]


@pytest.mark.parametrize("bench, text", [
    ("lf", lambda: trim.deck(Path("h.spice"), Path("n.spice"))),
    ("sine", lambda: sine.deck(Path("h.spice"), Path("n.spice"), 4)),
    ("fit", lambda: fit.deck(Path("h.spice"), Path("n.spice"), 4)),
    ("supply", lambda: (ROOT / "benches/supply.sp").read_text()),
    ("clock", lambda: (ROOT / "benches/clock.sp").read_text()),
    ("psrr", lambda: psrr.deck(Path("h.spice"), Path("n.spice"), 4)),
])
def test_each_switched_benchs_deck_carries_its_setting(bench, text):
    deck, s = text(), simulator.of(bench)
    options = [ln for ln in deck.splitlines() if ln.strip().lower().startswith(".option")]
    assert options == [s.option_line()], options
    trans = _trans(deck)
    assert trans and all(ln.split()[4] == f"{s.tmax_ns:g}n" for ln in trans), trans


def test_a_deck_given_other_settings_takes_them():
    s = simulator.Settings("sparse", "gear", 3e-4, 20)
    deck = trim.deck(Path("h.spice"), Path("n.spice"), settings=s)
    assert s.option_line() in deck.splitlines() and simulator.of("lf").option_line() not in deck.splitlines()
    assert all(ln.split()[4] == "20n" for ln in _trans(deck))


# ---- the judgement

@pytest.mark.parametrize("bench, figure, ref, inside, past", [
    ("lf", "gain", 2.5, 2.5 * (1 + 0.00049), 2.5 * (1 + 0.00051)),      # 0.05 %
    ("lf", "f3db_khz", 25.0, 25.0 * (1 - 0.00099), 25.0 * (1 - 0.00101)),  # 0.1 %
    ("sine", "sfdr_5k_db", 64.0, 64.29, 64.31),                          # 0.3 dB
    ("supply", "idd_ua", 157.0, 157.0 * 1.00099, 157.0 * 1.00101),       # 0.1 %
    ("clock", "early_ns", 6.0, 5.91, 5.89),                              # 0.1 ns
    ("psrr", "dvout_dvdd_5p_minus", 8.87e-3, 8.87e-3 + 5.25e-4, 8.87e-3 + 5.27e-4),  # 0.5 dB at 49 dB
    ("psrr", "dvout_dvdd_0p_plus", -6e-4, -6e-4 - 5.25e-4, -6e-4 - 5.27e-4),
])
def test_a_figure_just_inside_its_bound_passes_and_just_past_fails(bench, figure, ref, inside, past):
    extra = {"trim_code": "4", "trim_at_end": "0"} if bench == "lf" else {}
    assert study.judge(rows(bench, figure, [ref, ref], [ref, inside], extra=extra), bench, "cand").sound
    v = study.judge(rows(bench, figure, [ref, ref], [ref, past], extra=extra), bench, "cand")
    assert not v.sound and not v.worst(figure).within


@pytest.mark.parametrize("cand", [(64.2, 63.7), (63.7, 64.2)])
def test_the_worst_of_unequal_differences_in_both_orders(cand):
    v = study.judge(rows("sine", "sfdr_5k_db", [64.0, 64.0], list(cand)), "sine", "cand")
    w = v.worst("sfdr_5k_db")
    assert w.diff == pytest.approx(-0.3) and w.corner == ("fast_cold" if cand[0] > 64 else "tt")
    assert w.within  # exactly on the bound passes


def test_a_relative_difference_against_a_hand_calculation():
    # 2.51 against 2.50: +0.4 %, past 0.05 %; and a reference below zero keeps the sign of value - reference
    v = study.judge(rows("lf", "gain", [2.50, 2.50], [2.50, 2.51], extra={"trim_code": "4", "trim_at_end": "0"}),
                    "lf", "cand")
    assert v.worst("gain").diff == pytest.approx(0.4)
    d = study.Diff("x", "tt", -1.01, -1.0, 0.05e-2, True)
    assert d.diff == pytest.approx(-1.0) and not d.within


def test_a_failed_run_a_missing_corner_or_figure_is_not_sound():
    failed = rows("sine", "sfdr_5k_db", [64, 64], [64, 64], cand_error="ngspice exited 1")
    assert not study.judge(failed, "sine", "cand").sound
    one_corner = [r for r in rows("sine", "sfdr_5k_db", [64, 64], [64, 64])
                  if not (r["setting"] == "cand" and r["corner"] == "tt")]
    v = study.judge(one_corner, "sine", "cand")
    assert not v.sound and "not run at tt" in v.faults
    missing = rows("sine", "sfdr_5k_db", [64, 64], [64, 64])
    missing[1]["sfdr_0p_db"] = ""
    assert not study.judge(missing, "sine", "cand").sound


def test_a_trim_code_other_than_the_references_is_not_sound():
    r = rows("lf", "gain", [2.5, 2.5], [2.5, 2.5], extra={"trim_code": "4", "trim_at_end": "0"})
    r[3]["trim_code"] = "5"
    v = study.judge(r, "lf", "cand")
    assert not v.sound and any("trim_code" in f for f in v.faults)


def test_a_garbled_figure_or_a_failed_reference_fails():
    garbled = rows("sine", "sfdr_5k_db", [64, 64], ["64.1x", 64])
    with pytest.raises(study.StudyError):
        study.judge(garbled, "sine", "cand")
    bad_ref = rows("sine", "sfdr_5k_db", [64, 64], [64, 64])
    bad_ref[0]["error"] = "ngspice exited 1"
    with pytest.raises(study.StudyError):
        study.judge(bad_ref, "sine", "cand")
    with pytest.raises(study.StudyError):
        study.judge([r for r in bad_ref if r["setting"] == "cand"], "sine", "cand")


def test_the_cheapest_sound_setting_not_a_cheaper_unsound_one():
    r = rows("sine", "sfdr_5k_db", [64, 64], [64, 64.5])  # cand: 5 s a corner, unsound
    r += [{**x, "setting": "slow", "cpu_s": "8", "sfdr_5k_db": "64.1"} for x in r if x["setting"] == "cand"]
    assert study.cheapest_sound(r, "sine").setting == "slow"
    assert [v.setting for v in study.verdicts(r, "sine")] == ["cand", "slow"]


def test_the_report_names_the_figure_and_corners_out_of_their_bound():
    r = rows("sine", "sfdr_5k_db", [64, 64], [64.31, 63.9])  # past at tt only
    line = next(ln for ln in study.report(r, "a test").splitlines() if ln.startswith("| cand "))
    assert "| no |" in line and "sfdr_5k_db out of its bound at tt" in line and "fast_cold" not in line.split("|")[-2]


def test_read_fails_on_a_missing_file_a_file_without_columns_or_a_run_listed_twice(tmp_path):
    with pytest.raises(study.StudyError):
        study.read([tmp_path / "none.csv"])
    (tmp_path / "bad.csv").write_text("a,b\n1,2\n")
    with pytest.raises(study.StudyError):
        study.read([tmp_path / "bad.csv"])
    (tmp_path / "twice.csv").write_text(f"# made by a test\n{COLUMNS}\nlf,tt,x,1,\nlf,tt,x,2,\n")
    with pytest.raises(study.StudyError):
        study.read([tmp_path / "twice.csv"])


# ---- the committed study

def test_the_committed_study_holds_each_benchs_setting_sound_at_every_corner():
    """At the three corners, and at the lf bench's mismatch samples where the study ran them."""
    r = study.read([STUDY, STUDY_PSRR])
    for bench in simulator.BENCHES:
        v = study.judge(r, bench, simulator.of(bench).name)
        assert v.sound, (bench, v.faults, [d for d in v.diffs if not d.within])
        assert {"tt", "slow_hot", "fast_cold"} <= set(v.cpu_s), (bench, sorted(v.cpu_s))


# ---- the length of an lf level

LEVELS = "corner,first,g4,g0,f3db_khz,f3db_minus_khz\n"


@pytest.mark.parametrize("order", [(2.5010, 2.4990), (2.4990, 2.5010)])
def test_levels_spread_is_the_largest_difference_from_the_benchs_window_in_both_orders(tmp_path, order):
    text = LEVELS + "tt,1,2.5,2.36,25,25\n" + "".join(f"tt,{k},{g},2.36,25,25\n" for k, g in zip((2, 3), order))
    (tmp_path / "l.csv").write_text(text)
    spread = study.levels_spread(study.read_levels(tmp_path / "l.csv"), "tt", 1)
    assert spread["g4"] == pytest.approx(0.04) and spread["f3db_khz"] == 0


def test_levels_file_missing_garbled_or_without_the_window_fails(tmp_path):
    with pytest.raises(study.StudyError):
        study.read_levels(tmp_path / "none.csv")
    (tmp_path / "g.csv").write_text(LEVELS + "tt,1,2.5x,2.36,25,25\n")
    with pytest.raises(study.StudyError):
        study.read_levels(tmp_path / "g.csv")
    (tmp_path / "c.csv").write_text("corner,first\ntt,1\n")
    with pytest.raises(study.StudyError):
        study.read_levels(tmp_path / "c.csv")
    (tmp_path / "w.csv").write_text(LEVELS + "tt,2,2.5,2.36,25,25\n")
    with pytest.raises(study.StudyError):
        study.levels_spread(study.read_levels(tmp_path / "w.csv"), "tt", 1)


# ---- the study's runner: a deck bench's setting put to a candidate's

def _runner():
    import importlib.util
    spec = importlib.util.spec_from_file_location("settings_study", ROOT / "benches/study/settings.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_the_runner_puts_a_deck_benchs_option_line_and_step_to_the_candidates():
    runner, s = _runner(), simulator.Settings("klu", "trap", 1e-4, 25)
    text = runner.deck_bench_text((ROOT / "benches/supply.sp").read_text(), "supply", s)
    assert s.option_line() in text.splitlines() and simulator.of("supply").option_line() not in text.splitlines()
    assert [ln.split()[4] for ln in _trans(text)] == ["25n"]
    clock = runner.deck_bench_text((ROOT / "benches/clock.sp").read_text(), "clock", s)
    assert [ln.split()[4] for ln in _trans(clock)] == ["25n"]


def test_the_runner_stops_on_a_deck_without_the_benchs_line_or_with_two_tran_lines():
    runner, s = _runner(), simulator.Settings("klu", "trap", 1e-4, 25)
    text = (ROOT / "benches/supply.sp").read_text()
    with pytest.raises(SystemExit):
        runner.deck_bench_text(text.replace(simulator.of("supply").option_line(), ".option method=gear"), "supply", s)
    with pytest.raises(SystemExit):
        runner.deck_bench_text(text.replace("tran 2n 80u", "tran 2n 40u 0 10n\ntran 2n 80u"), "supply", s)


def test_the_slope_bound_is_half_a_db_at_49_db():
    """0.5 dB near 49 dB: a slope at 49 dB moved by the bound reads 0.5 dB lower at the nominal gain."""
    at_49 = 2.5 / 10 ** (49 / 20)
    bound = study.BOUNDS["psrr"]["dvout_dvdd_5p_plus"][0]
    assert 20 * math.log10(2.5 / (at_49 + bound)) == pytest.approx(49 - 20 * math.log10(1 + bound / at_49), abs=1e-9)
    assert 20 * math.log10((at_49 + bound) / at_49) == pytest.approx(0.5, abs=1e-9)


def test_an_extra_fixture_names_its_own_runs_and_may_not_repeat_a_bench(tmp_path):
    main = tmp_path / "main.csv"
    extra = tmp_path / "extra.csv"
    body = "bench,corner,setting,cpu_s,error,idd_ua\nsupply,tt,reference,1,,150\nsupply,tt,cand,1,,150\n"
    main.write_text("# generated by `python -m orctile.views.simulator` from run A\n"
                    + body.replace("supply", "clock").replace("idd_ua", "early_ns"))
    extra.write_text("# generated by `python -m orctile.views.simulator` from run B at commit abc\n" + body)
    out = tmp_path / "report.md"
    assert study.main([str(main), "--out", str(out), "--run", "run A", "--extra", str(extra)]) == 0
    assert "## supply\n\nStudy: run B at commit abc." in out.read_text()
    assert study.main([str(main), "--out", str(out), "--run", "run A", "--extra", str(main)]) == 1
    extra.write_text(body)
    assert study.main([str(main), "--out", str(out), "--run", "run A", "--extra", str(extra)]) == 1
