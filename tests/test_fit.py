"""orctile.measure.fit: data made from each form picks that form, in both orders; the held ideal integrator (a = 11/15,
b = 10/15) reads 24.88 kHz in b z/(z - a) and 41.6 kHz in the reference's b/(z - a) and follows the first, not s (design
review IR4 and the second review's case 2); the step delay of held records; records that are not whole periods, not
the tone, missing, garbled or cut short; and the bench's own deck on bench-only ideal cells."""
import math
from pathlib import Path

import numpy as np
import pytest

from orctile.design import sizing, trim
from orctile.measure import fit, hold

ROOT = Path(__file__).resolve().parents[1]
F = np.array(fit.TONES_HZ)
T = fit.PERIOD_S
VREF = 1.65


def figs(lines):
    return {k: float(v) for k, v in (line.split(" = ") for line in lines)}


def held_records(a=11 / 15, b=10 / 15, delay_s=0.0):
    """{f: (t, VIN, VOUT)} on the bench's grid: VIN 0.5 V about VREF, VOUT the ideal integrator's samples (x sampled
    at nT from t = 0, zero state) each held for one period from delay_s after its sample."""
    out = {}
    for f in fit.TONES_HZ:
        t = fit.grid(f)
        n = np.arange(int(t[-1] / T) + 2)
        y = hold.held_waveform(fit.AMPLITUDE_V * np.cos(2 * np.pi * f * n * T), a, b)
        vout = VREF + y[np.floor((t - delay_s) / T).astype(int)]
        out[f] = t, VREF + fit.AMPLITUDE_V * np.cos(2 * np.pi * f * t), vout
    return out


def measured(records):
    h = np.array([fit.response(*records[f], f) for f in fit.TONES_HZ])
    return h, fit.step_delay_s([fit.step_moments(t, vout) for t, _, vout in records.values()])


# ------------------------------------------------------------------------------------------------- the forms

CASES = {"z": (0.70, 0.80), "zref": (0.75, 0.60), "s": (30e3, 2.4)}


@pytest.mark.parametrize("form", fit.FORMS)
def test_data_from_each_form_picks_that_form(form):
    pole, b = CASES[form]
    got = figs(fit.figures(fit.model(form, F, pole, b), 4))
    assert got[f"residual_{form}"] < 1e-6
    assert all(got[f"residual_{k}"] > 1e-3 for k in fit.FORMS if k != form)
    gain = b if form == "s" else b / (1 - pole)
    f3db = pole / 1e3 if form == "s" else sizing.f3db_hz(pole) / 1e3
    assert got[f"gain_{form}"] == pytest.approx(gain, rel=1e-5)
    assert got["fit_f3db_khz" if form == "z" else f"f3db_{form}_khz"] == pytest.approx(f3db, rel=1e-5)
    assert got["z_beats_s"] == (form != "s")  # z data: 1, s data: 0; the order of the forms does not matter
    assert got["follows_s"] == (form != "zref")  # between the reference's two forms: zref data alone picks zref


def test_z_data_with_a_step_delay_fits_when_the_delay_is_given():
    h = fit.model("z", F, 0.72, 0.7, 60e-9)
    assert figs(fit.figures(h, 4, 60e-9))["residual_z"] < 1e-6
    assert figs(fit.figures(h, 4))["residual_z"] > 1e-3


def test_a_pole_at_the_end_of_its_range_fails():
    with pytest.raises(fit.FitError, match="end of its range"):
        fit.fit_form("s", F, np.ones(len(F), dtype=complex))  # flat: w_p runs away


# ---------------------------------------------------------------------------------------------- held ideal integrator

def test_held_ideal_integrator_follows_bz_over_z_minus_a_not_s():
    """IR4's numbers from the held waveform (hold.held_waveform, a = 11/15, b = 10/15, one period held) on the
    bench's records: 24.88 kHz in b z/(z - a) with a residual near zero (15 kHz's record of one tone period, not whole
    clock periods, leaves 1e-3), 41.6 kHz in b/(z - a); the reference's own forms fixed, 0.674/(z - 0.7304) with the
    hold and 2.5/(1 + j f/25 kHz), leave 0.879 and 0.050."""
    h, delay = measured(held_records())
    assert delay == pytest.approx(0.0, abs=1e-12)
    got = figs(fit.figures(h, 4, delay))
    assert got["fit_f3db_khz"] == pytest.approx(24.88, rel=5e-4)
    assert got["f3db_zref_khz"] == pytest.approx(41.6, abs=0.1)
    assert got["gain_z"] == pytest.approx(2.5, rel=1e-3)
    assert got["residual_z"] < 2e-3 and got["residual_s"] > 5 * got["residual_z"]
    assert got["z_beats_s"] == 1  # the circuit's form, not s
    assert got["follows_s"] == 1  # between the reference's two forms, s: its z form lags by a period (IR4)
    assert fit.residual(h, fit.model("zref", F, 0.7304, 0.674)) == pytest.approx(0.879, abs=2e-3)
    assert fit.residual(h, fit.model("s", F, 25e3, 2.5)) == pytest.approx(0.050, abs=1e-3)


def test_reference_form_lags_one_period():
    lag = np.degrees(np.angle(fit.shape("zref", 25e3, 0.7) / fit.shape("z", 25e3, 0.7)))
    assert lag == pytest.approx(-18.0)  # 360 x 25 / 500


@pytest.mark.parametrize("delay_ns", [0.0, 40.0, 150.0])
def test_step_delay_reads_a_held_records_delay(delay_ns):
    h, delay = measured(held_records(delay_s=delay_ns * 1e-9))
    assert delay * 1e9 == pytest.approx(delay_ns, abs=1.0)
    assert figs(fit.figures(h, 4, delay))["fit_f3db_khz"] == pytest.approx(24.88, rel=5e-4)


def test_steps_outside_phi_bar_or_no_steps_fail():
    records = held_records(delay_s=1.2e-6)
    with pytest.raises(fit.FitError, match="outside phi-bar"):
        measured(records)
    t, vin, _ = records[5e3]
    with pytest.raises(fit.FitError, match="no steps"):
        fit.step_delay_s([fit.step_moments(t, np.full(len(t), VREF))])


# ------------------------------------------------------------------------------------------------- records and prints

def test_a_record_of_no_whole_tone_periods_fails():
    t = 64e-6 + (np.arange(1020) + 0.5) * 200e-9  # 204 us: 1.02 periods of 5 kHz
    vin = VREF + 0.5 * np.cos(2 * np.pi * 5e3 * t)
    with pytest.raises(fit.FitError, match="whole number"):
        fit.response(t, vin, vin, 5e3)


def test_a_record_of_another_tone_fails():
    t, _, vout = held_records()[10e3]
    with pytest.raises(fit.FitError, match="not a 10 kHz tone"):
        fit.response(t, VREF + 0.5 * np.cos(2 * np.pi * 5e3 * t), vout, 10e3)


def write_run(folder, tones=fit.TONES_HZ, step_ns=20.0):
    """Records as wrdata writes them (held ideal integrator, rows every step_ns between the steps) and the log."""
    for i, f in enumerate(tones):
        start, length = fit.record_us(f)
        t = (np.arange((start - 0.1) * 1e3, (start + length + 0.1) * 1e3, step_ns) + step_ns / 2) * 1e-9
        n = np.arange(int(t[-1] / T) + 2)
        y = hold.held_waveform(0.5 * np.cos(2 * np.pi * f * n * T), 11 / 15, 10 / 15)
        data = np.column_stack([t, VREF + 0.5 * np.cos(2 * np.pi * f * t), VREF + y[np.floor(t / T).astype(int)]])
        np.savetxt(folder / f"fit_tone{i}.data", data, fmt="%.10e", header=" time v(vin) v(vout)", comments="")
    return "\n".join([*(f"fit_f{i} = {f:.10e}" for i, f in enumerate(tones)), "fit_done = 1"])


def test_reader_on_written_records(tmp_path):
    h, delay = fit.read_run(write_run(tmp_path), tmp_path)
    assert abs(delay) < 1e-9
    assert figs(fit.figures(h, 4, delay))["fit_f3db_khz"] == pytest.approx(24.88, rel=1e-3)


@pytest.mark.parametrize("fault, match", [
    ("no_done", "did not reach its end"), ("missing_tone", "transient 2"), ("garbled_tone", "not a number"),
    ("wrong_tone", "transient 3 ran VIN at 5000"), ("twice", "printed twice"), ("missing_file", "no record"),
    ("garbled_row", "not three numbers"), ("cut_short", "not covering"), ("no_header", "no header")])
def test_missing_garbled_or_short_run_fails(tmp_path, fault, match):
    log = write_run(tmp_path)
    path = tmp_path / "fit_tone1.data"
    rows = path.read_text().splitlines()
    if fault == "no_done":
        log = log.replace("fit_done = 1", "")
    elif fault == "missing_tone":
        log = "\n".join(l for l in log.splitlines() if not l.startswith("fit_f2 "))
    elif fault == "garbled_tone":
        log = log.replace("fit_f0 = 5.0000000000e+03", "fit_f0 = 5.0e+03x")
    elif fault == "wrong_tone":
        log = log.replace("fit_f3 = 2.0000000000e+04", "fit_f3 = 5.0000000000e+03")
    elif fault == "twice":
        log += "\nfit_f1 = 1.0000000000e+04"
    elif fault == "missing_file":
        path.unlink()
    elif fault == "garbled_row":
        path.write_text("\n".join(rows[:50] + ["1.0e-4 1.65 nan?"] + rows[51:]))
    elif fault == "cut_short":
        path.write_text("\n".join(rows[:len(rows) // 2]))
    elif fault == "no_header":
        path.write_text("\n".join(rows[1:]))
    with pytest.raises(fit.FitError, match=match):
        fit.read_run(log, tmp_path)


def test_main_fails_without_a_figure_on_a_failed_run(tmp_path, monkeypatch, capsys):
    spiceinit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech/ngspice/.spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("")
    for k, v in {"SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": tmp_path / "h.spice",
                 "SIGNOFF_NETLIST": tmp_path / "n.spice", "PDK_ROOT": tmp_path / "kit"}.items():
        monkeypatch.setenv(k, str(v))
    (tmp_path / "run").mkdir()
    (tmp_path / "n.spice").write_text("* the extracted cells\n")  # read and merged (orctile.measure.fingers) first

    def failed(*args, **kwargs):
        raise trim.TrimError("ngspice exited 1; see fit.log")

    monkeypatch.setattr(trim, "run", failed)
    assert fit.main() == 1
    out = capsys.readouterr()
    assert out.out == "" and "ngspice exited 1" in out.err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert fit.main() == 1 and capsys.readouterr().out == ""


def test_deck_runs_five_tones_in_one_run_at_5_pf():
    text = fit.deck(Path("h.spice"), Path("n.spice"), 6)
    assert text.count("\ntran ") == 5 and text.count("\nreset") == 5 and "set num_threads=1" in text
    assert ".param cl_pf=5 " in text and "Vtrim2 trim2 0 {vdd*1}" in text and "Vtrim0 trim0 0 {vdd*0}" in text
    for i, f in enumerate(fit.TONES_HZ):
        start, length = fit.record_us(f)
        assert f"alterparam fin = {f:g}" in text and f"wrdata fit_tone{i}.data v(vin) v(vout)" in text
        assert start >= 64 and math.isclose(length * f * 1e-6, 1.0)
    assert sum(sum(fit.record_us(f)) for f in fit.TONES_HZ) == pytest.approx(776.667, abs=1e-3)  # simulated us


# ------------------------------------------------------------------------------------------------- the bench's deck

def test_fit_deck_on_ideal_cells(tmp_path):
    """The bench's own deck on bench-only ideal cells (a = 11/15, b = 10/15): 24.88 kHz within 0.5 %, following b z/(z -
    a) times the hold, not s; its steps come 15 ns (phi-bar) plus the op-amp's 26 ns time constant after the samples."""
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=3.3\n")
    cells = [(ROOT / "tests/cases/integrator/ideal_cells.spice").read_text(),
             (ROOT / "cells/sc_integrator.spice").read_text()]
    log = trim.run(fit.deck(tmp_path / "header.spice", None, 4, cells), tmp_path, None, "fit")
    h, delay = fit.read_run(log, tmp_path)
    got = figs(fit.figures(h, 4, delay))
    assert got["fit_f3db_khz"] == pytest.approx(24.88, rel=5e-3)
    assert got["z_beats_s"] == 1 and got["follows_s"] == 1
    assert got["f3db_zref_khz"] == pytest.approx(41.6, abs=0.5)
    assert 30 < got["step_delay_ns"] < 55
