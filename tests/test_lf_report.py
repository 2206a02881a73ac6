"""orctile.views.lf_report: the figures of the lf and supply runs at each corner and the spread over the samples
(design review DR6), against a hand calculation on a synthetic run folder; missing or garbled logs fail."""
import math

import pytest

from orctile.views import lf_report


CELLS = "* The cells of bench lf\n* sc_integrator, extracted by Magic\n.subckt sc_integrator VDD VSS\n.ends\n"


def make_run(tmp_path, untrimmed=(2.49, 2.50, 2.52), drop=None, garble=None):
    base = {n: 1.0 for n in lf_report.LF} | {"trim_code": 4, "trim_at_end": 0}
    points = {c: base for c in lf_report.CORNERS}
    points |= {f"tt_sample_{i + 1}": base | {"gain_untrimmed": g} for i, g in enumerate(untrimmed)}
    for point, figs in points.items():
        folder = tmp_path / "spec" / "lf" / point
        folder.mkdir(parents=True)
        lines = [f"{k} = {v}" for k, v in figs.items() if k != drop]
        if garble and point == "tt":
            lines.append(f"{garble} = 2.4x")
        (folder / "command.log").write_text("\n".join(lines) + "\n")
        (folder / "cells.spice").write_text(CELLS)
    for c in lf_report.CORNERS:
        folder = tmp_path / "spec" / "supply" / f"{c}_vdd_3.3"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("idd_ua = 154\nibias_ua = 10\n")
        folder = tmp_path / "spec" / "sine" / c
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{n} = 61.5\n" for n in lf_report.SINE))
    return tmp_path


def test_spread_of_the_untrimmed_gain(tmp_path):
    text = lf_report.report(make_run(tmp_path), "signoff run ... at commit abc")
    sd = math.sqrt(((2.49 - 2.5033333) ** 2 + (2.50 - 2.5033333) ** 2 + (2.52 - 2.5033333) ** 2) / 2)  # 0.01528
    assert f"| gain_untrimmed | 2.49 | 2.52 | 2.5033 | {sd:.3g} |" in text
    assert "| supply idd_ua | 154 | 154 | 154 |" in text
    assert "Codes picked: 4 (3); at an end code: 0." in text
    assert "| sine sfdr_5k_db | 61.5 | 61.5 | 61.5 |" in text


def test_samples_in_number_order(tmp_path):
    run = make_run(tmp_path, untrimmed=[2.4 + i / 100 for i in range(12)])
    assert [s["gain_untrimmed"] for s in lf_report.samples(run)][9:11] == pytest.approx([2.49, 2.5])


@pytest.mark.parametrize("kw", [{"drop": "gain_untrimmed"}, {"garble": "gain"}, {"untrimmed": ()}, {"untrimmed": (2.5,)}])
def test_missing_or_garbled_fails(tmp_path, kw):
    with pytest.raises(lf_report.ReportError):
        lf_report.report(make_run(tmp_path, **kw), "stamp")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(lf_report.ReportError):
        lf_report.report(tmp_path / "none", "stamp")
    assert lf_report.main([str(tmp_path / "none"), "--stamp", str(tmp_path / "nostamp")]) == 1


def make_crossing(root, name, gain=2.49, f3db=24.9, points=1, stamp=True):
    folder = root / name
    folder.mkdir(parents=True)
    for i in range(points):
        run = folder / "spec" / "lf" / f"p{i}"
        run.mkdir(parents=True)
        (run / "header.spice").write_text(".lib x/cornerMOShv.lib mos_ss\n.lib x/cornerRES.lib res_wcs\n"
                                          ".lib x/cornerCAP.lib cap_wcs\n.temp -40\n.param vdd=3.0\n")
        (run / "cells.spice").write_text(CELLS.replace(", extracted by Magic", ""))
        (run / "command.log").write_text(f"gain = {gain}\nf3db_khz = {f3db}\ngain_untrimmed = 2.49\ntrim_code = 4\n"
                                         "trim_at_end = 0\noffset_mv = 30\n")
    if stamp:
        (folder / "stamp.txt").write_text("command: signoff sim x lf\ncommit: abc1234\ntree: clean\n")
    return folder


def test_crossings_mark_a_miss_at_each_side_of_a_window(tmp_path):
    folders = [make_crossing(tmp_path, "ss_cold"), make_crossing(tmp_path, "ff_wcs", gain=2.551),
               make_crossing(tmp_path, "ss_bcs", f3db=23.74)]
    text = lf_report.crossings_report(folders)
    assert "| gain | 2.45 to 2.55 | 2.49 pass | 2.551 MISS | 2.49 pass |" in text
    assert "| f3db_khz | 23.75 to 26.25 | 24.9 pass | 24.9 pass | 23.74 MISS |" in text
    assert "ss devices, res wcs, cap wcs, -40 C, 3 V" in text and "at commit abc1234 |" in text


@pytest.mark.parametrize("kw", [{"stamp": False}, {"points": 2}, {"points": 0}])
def test_crossing_folder_that_is_not_one_run_fails(tmp_path, kw):
    with pytest.raises(lf_report.ReportError):
        lf_report.crossings_report([make_crossing(tmp_path, "ss_cold", **kw)])


def test_the_report_says_which_netlist_ran(tmp_path):
    folder = tmp_path / "x"
    folder.mkdir()
    (folder / "cells.spice").write_text(CELLS)
    assert lf_report.netlist_kind(folder).startswith("the extracted top")
    (folder / "cells.spice").write_text(CELLS.replace(", extracted by Magic", ""))
    assert lf_report.netlist_kind(folder) == "the integrator's schematic"
    (folder / "cells.spice").write_text("* nothing\n")
    with pytest.raises(lf_report.ReportError, match="no sc_integrator"):
        lf_report.netlist_kind(folder)
    (folder / "cells.spice").unlink()
    with pytest.raises(lf_report.ReportError, match="cells.spice"):
        lf_report.netlist_kind(folder)
