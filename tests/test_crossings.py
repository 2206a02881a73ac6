"""views/crossings.py, the table of docs/crossings.md: a figure just past a min or max bar reads as a miss and one just
inside as a pass; a missing run folder, values file or figure, a garbled values file or a failed run writes no table;
the bars come from the locked specification through signoff/crossings.toml."""
from pathlib import Path

import pytest

from orctile.views.crossings import FIGURES, bars, main, spec_rows

ROOT = Path(__file__).resolve().parents[1]
CONFIG = """
[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "clock_max_gap"
figure = "clock.max_gap_ns"
max = 50
unit = "ns"
"""
RUN_SP = ".lib models/cornerMOShv.lib mos_ss\n.lib models/cornerRES.lib res_wcs\n.lib models/cornerCAP.lib cap_wcs\n" \
         ".temp -40\n.param vdd=3.0\n"


def make_run(folder: Path, **changed: float) -> Path:
    """A run folder as `make crossings` leaves it, every figure 1.0 unless changed; returns the folder."""
    summary = []
    for bench, names in FIGURES.items():
        values = {name: changed.get(name, 1.0) for name in names}
        point = folder / "spec" / bench / "ss_cold"
        point.mkdir(parents=True)
        (point / "run.sp").write_text(RUN_SP)
        (point / "run.log").write_text("Doing analysis at TEMP = -40.000000\n"
                                       + "".join(f"{name} = {value}\n" for name, value in values.items()))
        summary.append(f"{bench} ss_cold: " + ", ".join(f"{name}={value:.5g}" for name, value in values.items()))
    (folder / "sim.txt").write_text("\n".join(summary) + "\nNot a sign-off. Extracted netlists; runs in x/spec\n")
    (folder / "spec" / "values.csv").write_text(
        f"row,where,value,unit,netlist\nclock_max_gap,ss_cold,{changed.get('max_gap_ns', 1.0)},ns,layout\n")
    (folder / "stamp.txt").write_text("command: signoff sim x\ncommit: 0000000\ntree: clean\n")
    return folder


def table(tmp_path: Path, *runs: Path) -> tuple[int, Path]:
    config, out = tmp_path / "config.toml", tmp_path / "crossings.md"
    config.write_text(CONFIG)
    return main([*map(str, runs), "--config", str(config), "--out", str(out)]), out


def line_of(text: str, figure: str) -> str:
    return next(line for line in text.splitlines() if line.startswith(f"| {figure} |"))


@pytest.mark.parametrize("figure, inside, past", [("pm_deg", 55.001, 54.999), ("max_gap_ns", 49.999, 50.001)])
def test_figure_past_its_bar_is_a_miss_and_inside_a_pass(tmp_path, figure, inside, past):
    code, out = table(tmp_path, make_run(tmp_path / "inside", **{figure: inside}), make_run(tmp_path / "past", **{figure: past}))
    assert code == 0
    assert line_of(out.read_text(), figure).endswith(f"| {inside:.5g} pass | {past:.5g} **miss** |")
    assert f"{figure} = {past:.5g} at past" in out.read_text()


def test_missing_run_folder_fails(tmp_path):
    code, out = table(tmp_path, make_run(tmp_path / "a"), tmp_path / "absent")
    assert code == 1 and not out.exists()


@pytest.mark.parametrize("text", [None, "", "row,where,value\n", "row,where,value,unit,netlist\nclock_max_gap,x,abc,ns,layout\n",
                                  "row,where,value,unit,netlist\nclock_max_gap,x,1.0,ns,schematic\n", "\udcff\udcfe"])
def test_missing_or_garbled_values_file_fails(tmp_path, text):
    values = make_run(tmp_path / "a") / "spec" / "values.csv"
    values.unlink() if text is None else values.write_bytes(text.encode("utf-8", "surrogateescape"))
    code, out = table(tmp_path, tmp_path / "a")
    assert code == 1 and not out.exists()


def test_missing_figure_fails(tmp_path):
    log = make_run(tmp_path / "a") / "spec" / "loop" / "ss_cold" / "run.log"
    log.write_text(log.read_text().replace("ugf_mhz = 1.0\n", ""))
    code, out = table(tmp_path, tmp_path / "a")
    assert code == 1 and not out.exists()


def test_failed_run_fails(tmp_path):
    sim = make_run(tmp_path / "a") / "sim.txt"
    sim.write_text(sim.read_text().replace("loop ss_cold: pm_deg=1", "loop ss_cold: ngspice: Error: no convergence; see x"))
    code, out = table(tmp_path, tmp_path / "a")
    assert code == 1 and not out.exists()


def test_bars_are_the_locked_specification_s(monkeypatch):
    monkeypatch.chdir(ROOT)  # include paths are the project root's
    found = bars(spec_rows(Path("signoff/crossings.toml")))
    assert (found["loop.pm_deg"].min, found["loop.pm_hold_deg"].min, found["opamp_ac.dc_gain_db"].min) == (55, 55, 70)
    assert (found["opamp_ac.gain_swing_db"].min, found["clock.nonoverlap_ns"].min, found["clock.early_ns"].min) == (60, 5, 3)
    assert found["clock.max_gap_ns"].max == 50 and found["clock.max_gap_ns"].min is None
