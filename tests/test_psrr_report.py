"""orctile.views.psrr_report: the psrr bench's figures at each corner and crossing, each PSRR marked against the row
psrr_lf_held's bar (a case just past it and one just inside), missing or garbled logs and stamps fail."""
import pytest

from orctile.views import psrr_report

HEADER = ".lib cornerMOSlv.lib mos_ss\n.lib cornerRES.lib res_wcs\n.lib cornerCAP.lib cap_wcs\n.temp -40\n" \
         ".param vdd=3.0\n"
CONFIG = '[[spec]]\nname = "psrr_lf_held"\nfigure = "psrr.psrr_db"\nmin = 49\n'


def log(psrr_db=60.0, drop=None, garble=None):
    figs = {n: 1.0 for n in psrr_report.NAMES} | {n: psrr_db + 1 for n in psrr_report.PSRR} | {"psrr_db": psrr_db}
    lines = [f"{k} = {v}" for k, v in figs.items() if k != drop]
    if garble:
        lines.append(f"{garble} = 5x.1")
    return "\n".join(lines) + "\n"


def make_run(tmp_path, **kw):
    for c in psrr_report.CORNERS:
        folder = tmp_path / "run" / "spec" / "psrr" / c
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log(**kw) if c == "tt" else log())
    (tmp_path / "integrator.toml").write_text(CONFIG)
    return tmp_path / "run"


def make_crossing(tmp_path, name, psrr_db, stamp=True):
    folder = tmp_path / name
    point = folder / "spec" / "psrr" / "slow_hot"
    point.mkdir(parents=True)
    (point / "command.log").write_text(log(psrr_db))
    (point / "header.spice").write_text(HEADER)
    if stamp:
        (folder / "stamp.txt").write_text("command: signoff sim ... psrr\ncommit: abc1234\ntree: clean\n")
    return folder


@pytest.mark.parametrize("value, mark", [(48.99, "MISS"), (49.0, "pass"), (49.01, "pass")])
def test_a_figure_just_past_the_bar_is_marked_and_one_just_inside_is_not(tmp_path, value, mark):
    text = psrr_report.report(make_run(tmp_path, psrr_db=value), "stamp", [], tmp_path / "integrator.toml")
    assert f"| psrr_db | {value:.5g} {mark} | 60 pass | 60 pass |" in text


def test_crossings_each_their_own_column_and_conditions(tmp_path):
    run = make_run(tmp_path)
    folders = [make_crossing(tmp_path, "ss_cold", 50.0), make_crossing(tmp_path, "ff_wcs", 48.0)]
    text = psrr_report.report(run, "stamp", folders, tmp_path / "integrator.toml")
    assert "| ss_cold | ss devices, res wcs, cap wcs, -40 C, 3 V | `signoff sim ... psrr` at commit abc1234 |" in text
    assert "| psrr_db | 50 pass | 48 MISS |" in text


@pytest.mark.parametrize("kw", [{"drop": "psrr_0p_minus_db"}, {"garble": "psrr_db"}, {"drop": "dvout_dvdd_5p_plus"}])
def test_a_missing_or_garbled_figure_fails(tmp_path, kw):
    with pytest.raises(psrr_report.ReportError):
        psrr_report.report(make_run(tmp_path, **kw), "stamp", [], tmp_path / "integrator.toml")


def test_a_crossing_without_its_stamp_or_a_config_without_the_row_fails(tmp_path):
    run = make_run(tmp_path)
    unstamped = make_crossing(tmp_path, "x", 50.0, stamp=False)
    with pytest.raises(psrr_report.ReportError):
        psrr_report.report(run, "stamp", [unstamped], tmp_path / "integrator.toml")
    (tmp_path / "other.toml").write_text('[[spec]]\nname = "gain_lf"\nmin = 2.45\n')
    with pytest.raises(psrr_report.ReportError):
        psrr_report.report(run, "stamp", [], tmp_path / "other.toml")


def test_a_missing_run_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "out.md"
    assert psrr_report.main([str(tmp_path / "none"), "--stamp", str(tmp_path / "nostamp"), "--out", str(out)]) == 1
    assert not out.exists()
