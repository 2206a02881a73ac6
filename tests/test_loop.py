"""measure/loop.py, the loop bench's post script: Tian's formula, the margin from the continuous phase on analytic
loops (two poles at +60 deg, three poles at -20 deg, a resonance in band), the operating-point window, the worst
load and phase in both orders, the inputs that must fail, and the example deck run in ngspice against a hand
calculation and a broken-loop run of the same loop."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from orctile.measure.loop import (CASES, BenchError, Case, figures, main, margin, measure, tian_loop_gain)

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "tests/cases/loop"
F = np.logspace(0, 10, 201)  # ac dec 20 1 10G
UGF_HZ = 5e6
P1_HZ = 100.0
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def poles_loop(f: np.ndarray, t0: float, poles_hz: list[float]) -> np.ndarray:
    jf = 1j * np.asarray(f)
    return t0 / np.prod([1 + jf / p for p in poles_hz], axis=0)


def loop_with_margin(pm_deg: float, n_poles: int, f: np.ndarray = F, ugf_hz: float = UGF_HZ) -> np.ndarray:
    """T0 / ((1 + s/p1)(1 + s/p)^(n-1)), p1 = 100 Hz, with p and T0 solved in a hand calculation so that |T| = 1 at ugf_hz and
    180 + phase(T) = pm_deg there."""
    rest_deg = (180 - pm_deg - math.degrees(math.atan(ugf_hz / P1_HZ))) / (n_poles - 1)
    p = ugf_hz / math.tan(math.radians(rest_deg))
    poles = [P1_HZ] + [p] * (n_poles - 1)
    t0 = abs(np.prod([1 + 1j * ugf_hz / q for q in poles]))
    return poles_loop(f, t0, poles)


def probe_runs(t: np.ndarray, f: np.ndarray = F, driver_at_x: bool = True):
    """v(X), v(Y), i(Vprobe) of both runs for a one-way amplifier of transadmittance a with output impedance Z_L on
    one side of the probe and the network Z_R on the other, a chosen so that the return ratio a Z_L Z_R/(Z_L + Z_R)
    is t. Vprobe X Y (AC vi), Iprobe 0 X (AC ii); unknowns v(X), v(Y), i(Vprobe)."""
    s = 2j * np.pi * f
    z_l = 1 / (1 / 20e3 + s * 1e-12)
    z_r = 1 / (s * 0.75e-12) + 50.0
    a = t * (z_l + z_r) / (z_l * z_r)
    one, zero = np.ones_like(s), np.zeros_like(s)
    if driver_at_x:  # KCL at Y: i = v(Y)/Z_R; at X: v(X)/Z_L + a v(Y) + i = ii
        m, rows = [[one, -one, zero], [zero, -1 / z_r, one], [1 / z_l, a, one]], (0, 2)
    else:  # KCL at X: v(X)/Z_R + i = ii; at Y: a v(X) + v(Y)/Z_L - i = 0
        m, rows = [[one, -one, zero], [1 / z_r, zero, one], [a, 1 / z_l, -one]], (0, 1)
    m = np.moveaxis(np.array(m), [0, 1], [-2, -1])
    runs = []
    for vi, ii in ((1, 0), (0, 1)):
        rhs = np.zeros((len(f), 3), dtype=complex)
        rhs[:, rows[0]], rhs[:, rows[1]] = vi, ii  # the probe's row, then the row of the node Iprobe feeds
        runs.append(tuple(np.linalg.solve(m, rhs[..., None])[..., 0].T))
    return runs  # [(vx, vy, i) of the voltage run, (vx, vy, i) of the current run]


def write_ac(path: Path, f: np.ndarray, vx, vy, i) -> None:
    cols = [f]
    for v in (vx, vy, i):
        cols += [v.real, v.imag]
    head = " frequency       v(x)            v(x)            v(y)            v(y)            i(vprobe)       i(vprobe)"
    np.savetxt(path, np.column_stack(cols), fmt="%.8e", header=head, comments="")


def write_case(folder: Path, case: str, t: np.ndarray, vout: float = 1.65, vref: float = 1.65, vdd: float = 3.3,
               f: np.ndarray = F) -> None:
    v_run, i_run = probe_runs(t, f)
    write_ac(folder / f"loop_{case}_vinj.txt", f, *v_run)
    write_ac(folder / f"loop_{case}_iinj.txt", f, *i_run)
    (folder / f"loop_{case}_op.txt").write_text(f"v(x) = {vout:.6e}\nv(vref) = {vref:.6e}\nv(vdd) = {vdd:.6e}\n")


def write_run(folder: Path, margins: dict[str, float] | None = None, **op) -> Path:
    margins = margins or {}
    for case in CASES:
        pm = margins.get(case, 60.0)
        write_case(folder, case, loop_with_margin(pm, 2 if pm > 0 else 3), **op.get(case, {}))
    return folder


# ------------------------------------------------------------------------------------------------- the formula

@pytest.mark.parametrize("driver_at_x", [True, False])
def test_tian_formula_gives_the_return_ratio_with_the_amplifier_on_either_side(driver_at_x):
    t = loop_with_margin(60, 2)
    (ax, _, b), (cx, _, d) = probe_runs(t, F, driver_at_x)
    assert np.allclose(tian_loop_gain(ax, b, cx, d), t, rtol=1e-9)


# ------------------------------------------------------------------------------------------------- the margin

@pytest.mark.parametrize("points_per_decade", [10, 20])
def test_two_pole_loop_reads_plus_60_and_its_crossover(points_per_decade):
    f = np.logspace(0, 10, 10 * points_per_decade + 1)
    pm, ugf = margin(f, loop_with_margin(60.0, 2, f))
    assert pm == pytest.approx(60.0, abs=0.5)
    assert ugf == pytest.approx(UGF_HZ, rel=0.01)


def test_three_pole_loop_reads_minus_20_not_340():
    t = loop_with_margin(-20.0, 3)
    at_ugf = loop_with_margin(-20.0, 3, np.array([UGF_HZ]))[0]
    assert 180 + math.degrees(np.angle(at_ugf)) == pytest.approx(340.0)  # the wrapped reading DR4 warns of
    pm, ugf = margin(F, t)
    assert pm == pytest.approx(-20.0, abs=0.5)
    assert ugf == pytest.approx(UGF_HZ, rel=0.01)


def lr2_beta_ratio(f: np.ndarray, l_h: float = 1e9, cfb: float = 1.5e-12, cs: float = 1.5e-12) -> np.ndarray:
    """The feedback of LR2's bench, an inductor L across C_F + C_I with C_S to ground, over its value above
    resonance: tank resonances at 2.9 and 4.1 Hz, negative feedback between them."""
    s = 2j * np.pi * f
    y = 1 / (s * l_h) + s * cfb
    return (y / (y + s * cs)) / (cfb / (cfb + cs))


@pytest.mark.parametrize("pm_deg,n_poles", [(44.0, 2), (-28.0, 3)])
@pytest.mark.parametrize("points_per_decade", [20, 50])
def test_resonance_in_band_does_not_read_360_off(pm_deg, n_poles, points_per_decade):
    f = np.logspace(0, 10, 10 * points_per_decade + 1)
    t = loop_with_margin(pm_deg, n_poles, f) * lr2_beta_ratio(f)
    mag = np.abs(t)
    k = np.flatnonzero(mag < 1)[0]
    naive = 180 + np.interp(0, -np.log(mag[k - 1:k + 1]), np.degrees(np.unwrap(np.angle(t)))[k - 1:k + 1])
    assert naive == pytest.approx(pm_deg + 360, abs=1)  # the data holds LR2's trap
    pm, ugf = margin(f, t)
    assert pm == pytest.approx(pm_deg, abs=0.5)
    assert ugf == pytest.approx(UGF_HZ, rel=0.01)


def test_loop_above_unity_at_10_ghz_fails():
    with pytest.raises(BenchError, match="never falls below unity"):
        margin(F, loop_with_margin(60.0, 2, ugf_hz=20e9))


def test_sweep_short_of_10_ghz_fails_unless_below_a_tenth():
    f = np.logspace(0, 7, 141)  # to 10 MHz: |T| about 0.5 at the end
    with pytest.raises(BenchError, match="short of"):
        margin(f, loop_with_margin(60.0, 2, f))
    f = np.logspace(0, 9, 181)  # to 1 GHz: |T| below 0.1 at the end
    assert margin(f, loop_with_margin(60.0, 2, f))[0] == pytest.approx(60.0, abs=0.5)


def test_a_loop_with_no_anchor_or_no_crossing_from_above_fails():
    t = loop_with_margin(60.0, 2)
    with pytest.raises(BenchError, match="no anchor"):
        margin(F, -t)  # positive feedback at the sweep's start
    with pytest.raises(BenchError, match="already below unity"):
        margin(F, t / abs(t[0]) * 0.9)
    f = np.logspace(0, 10, 51)  # 5 points a decade
    with pytest.raises(BenchError, match="10 points a decade"):
        margin(f, loop_with_margin(60.0, 2, f))


# ------------------------------------------------------------------------------------------------- worst picks

def case(pm: float, ugf_mhz: float = 5.0, dev_mv: float = 0.0) -> Case:
    return Case(pm, ugf_mhz * 1e6, 1.65 + dev_mv / 1e3, 1.65)


@pytest.mark.parametrize("low,high", [(50.0, 70.0), (-20.0, 10.0)])
@pytest.mark.parametrize("swap", [False, True])
def test_worst_load_of_each_phase_in_both_orders(low, high, swap):
    int_pair = [case(low, 3.0), case(high, 7.0)]
    hold_pair = [case(low - 5, 4.0), case(high + 30, 9.0)]  # the hold phase worse: it must not set pm_deg
    if swap:
        int_pair.reverse()
        hold_pair.reverse()
    out = figures(dict(zip(CASES, int_pair + hold_pair)))
    assert (out["pm_deg"], out["ugf_mhz"], out["pm_hold_deg"]) == (low, 3.0, low - 5)
    # the integrating phase worse than the hold phase: pm_hold_deg stays the hold phase's
    out = figures(dict(zip(CASES, hold_pair + int_pair)))
    assert (out["pm_deg"], out["ugf_mhz"], out["pm_hold_deg"]) == (low - 5, 4.0, low)


@pytest.mark.parametrize("swap", [False, True])
def test_vout_op_is_the_case_farthest_from_vref_in_both_orders(swap):
    devs = [30.0, -50.0] if not swap else [-50.0, 30.0]
    out = figures(dict(zip(CASES, [case(60, dev_mv=devs[0]), case(60), case(60, dev_mv=devs[1]), case(60)])))
    assert out["vout_op_dev_mv"] == pytest.approx(-50.0)
    assert out["vout_op"] == pytest.approx(1.60)


# ------------------------------------------------------------------------------------------------- the files

def test_run_folder_prints_every_figure_and_a_negative_margin_exits_0(tmp_path, capsys):
    write_run(tmp_path, {"int_0p": 64.0, "int_5p": -20.0, "hold_0p": 58.0, "hold_5p": 61.0})
    assert main([str(tmp_path)]) == 0
    out = {k: float(v) for k, v in FIGURE.findall(capsys.readouterr().out)}
    assert set(out) == {"pm_int_0p_deg", "pm_int_5p_deg", "pm_hold_0p_deg", "pm_hold_5p_deg", "pm_deg",
                        "pm_hold_deg", "ugf_mhz", "vout_op", "vout_op_dev_mv"}
    assert out["pm_deg"] == pytest.approx(-20.0, abs=0.5)  # LR5: measured and printed, not a failed run
    assert out["pm_hold_deg"] == pytest.approx(58.0, abs=0.5)
    assert out["ugf_mhz"] == pytest.approx(5.0, rel=0.01)


@pytest.mark.parametrize("dev_v", [0.1001, -0.1001])
def test_vout_op_just_outside_the_window_fails(tmp_path, dev_v):
    write_run(tmp_path, hold_5p={"vout": 1.65 + dev_v})
    with pytest.raises(BenchError, match="hold_5p: vout_op .* outside"):
        measure(tmp_path)


@pytest.mark.parametrize("dev_v", [0.0999, -0.0999])
def test_vout_op_just_inside_the_window_passes(tmp_path, dev_v):
    write_run(tmp_path, hold_5p={"vout": 1.65 + dev_v})
    assert measure(tmp_path)["vout_op_dev_mv"] == pytest.approx(1e3 * dev_v, abs=1e-3)


def test_vref_not_mid_supply_fails(tmp_path):
    write_run(tmp_path, int_0p={"vref": 1.5, "vout": 1.5})  # VREF of 3.0 V with VDD 3.3 V
    with pytest.raises(BenchError, match="not VDD/2"):
        measure(tmp_path)


def _edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def _swap(a: Path, b: Path) -> None:
    ta, tb = a.read_text(), b.read_text()
    a.write_text(tb)
    b.write_text(ta)


def _rows(path: Path, keep) -> None:
    lines = path.read_text().splitlines()
    path.write_text("\n".join(keep(lines)) + "\n")


GARBLES = {
    "missing ac file": (lambda d: (d / "loop_int_5p_iinj.txt").unlink(), "loop_int_5p_iinj.txt is missing"),
    "missing op file": (lambda d: (d / "loop_hold_0p_op.txt").unlink(), "loop_hold_0p_op.txt is missing"),
    "empty ac file": (lambda d: (d / "loop_int_0p_vinj.txt").write_text(""), "is empty"),
    "no header": (lambda d: _rows(d / "loop_int_0p_vinj.txt", lambda s: s[1:]), "header"),
    "short row": (lambda d: _rows(d / "loop_int_0p_vinj.txt", lambda s: s[:5] + [" ".join(s[5].split()[:5])] + s[6:]),
                  "line 6: 5 columns"),
    "not a number": (lambda d: _rows(d / "loop_int_0p_iinj.txt", lambda s: s[:3] + [s[3].replace("e", "x", 1)] + s[4:]),
                     "line 4: .* not a number"),
    "nan": (lambda d: _rows(d / "loop_int_0p_iinj.txt", lambda s: s[:3] + ["nan " + s[3].split(None, 1)[1]] + s[4:]),
            "not a finite number"),
    "falling frequency": (lambda d: _rows(d / "loop_int_0p_vinj.txt", lambda s: [s[0], s[2], s[1]] + s[3:]),
                          "not positive and rising"),
    "other frequencies": (lambda d: _rows(d / "loop_int_0p_iinj.txt", lambda s: s[:-1]), "different frequencies"),
    "runs swapped": (lambda d: _swap(d / "loop_int_0p_vinj.txt", d / "loop_int_0p_iinj.txt"),
                     "not the voltage-injection run"),
    "op two lines": (lambda d: _rows(d / "loop_int_0p_op.txt", lambda s: s[:2]), "not three"),
    "op not a number": (lambda d: _edit(d / "loop_int_0p_op.txt", "= 1.65", "= 1.6.5"), "not a number"),
}


@pytest.mark.parametrize("garble", list(GARBLES))
def test_garbled_or_missing_input_fails(tmp_path, garble, capsys):
    edit, message = GARBLES[garble]
    edit(write_run(tmp_path))
    with pytest.raises(BenchError, match=message):
        measure(tmp_path)
    assert main([str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert out.out == "" and out.err.startswith("loop: ")


def test_no_run_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    assert main([str(tmp_path / "absent")]) == 1
    assert "no run folder" in capsys.readouterr().err


# ------------------------------------------------------------------------------------------------- ngspice

AMP = dict(gm1=100e-6, r1=100e6, c1=10e-12, gm2=5e-3, r2=2e3, c2=1e-12)  # amp2 of the example deck
NETWORK = {"int": (1.5e-12, 1.5e-12), "hold": (1.1e-12, 0.5e-12)}  # (C_fb, C_s) of each phase in the example deck


def hand_margin(phase: str, cl: float) -> tuple[float, float]:
    """Two poles: 1/(R1 C1), and 1/(R2 (C2 + C_L + C_fb C_s/(C_fb + C_s))) at the output with the network's series
    capacitance; T0 = gm1 R1 gm2 R2 C_fb/(C_fb + C_s); the 1e12 Ohm DC path left out. |T(w)| = 1 is a quadratic
    in w^2. Returns (phase margin in deg, crossover in Hz)."""
    cfb, cs = NETWORK[phase]
    wa = 1 / (AMP["r1"] * AMP["c1"])
    wb = 1 / (AMP["r2"] * (AMP["c2"] + cl + cfb * cs / (cfb + cs)))
    t0 = AMP["gm1"] * AMP["r1"] * AMP["gm2"] * AMP["r2"] * cfb / (cfb + cs)
    qa, qb, qc = 1 / (wa * wb) ** 2, 1 / wa ** 2 + 1 / wb ** 2, 1 - t0 ** 2
    w = math.sqrt((-qb + math.sqrt(qb ** 2 - 4 * qa * qc)) / (2 * qa))
    return 180 - math.degrees(math.atan(w / wa) + math.atan(w / wb)), w / (2 * math.pi)


def run_ngspice(tmp_path: Path, deck: str) -> None:
    """The deck with `.param vdd=3.3` after its title line, as signoff's header gives it; ngspice -b in tmp_path."""
    lines = (DECKS / deck).read_text().splitlines()
    (tmp_path / deck).write_text("\n".join([lines[0], ".param vdd=3.3", *lines[1:]]) + "\n")
    run = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    log = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"^\s*error", log, re.I | re.M), log[-2000:]


def test_example_deck_against_hand_calculation_and_a_broken_loop_run(tmp_path):
    run_ngspice(tmp_path, "two_pole_loop.sp")
    post = subprocess.run([sys.executable, "-m", "orctile.measure.loop"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=60)
    assert post.returncode == 0, post.stderr
    out = {k: float(v) for k, v in FIGURE.findall(post.stdout)}
    hand = {f"{p}_{cl}p": hand_margin(p, cl * 1e-12) for p in NETWORK for cl in (0, 5)}
    for c, (pm, ugf_hz) in hand.items():
        assert out[f"pm_{c}_deg"] == pytest.approx(pm, abs=1.0), c
    worst = min(("int_0p", "int_5p"), key=lambda c: hand[c][0])
    assert out["pm_deg"] == pytest.approx(hand[worst][0], abs=1.0)
    assert out["ugf_mhz"] == pytest.approx(hand[worst][1] / 1e6, rel=0.01)
    assert out["vout_op"] == pytest.approx(1.65, abs=1e-3)

    # second simulation: the same loop opened at the probe with the loading kept, T = -v(X)/v(Y)
    run_ngspice(tmp_path, "two_pole_open.sp")
    for c in CASES:
        data = np.loadtxt(tmp_path / f"loop_{c}_open.txt", skiprows=1)
        t = -(data[:, 1] + 1j * data[:, 2]) / (data[:, 3] + 1j * data[:, 4])
        pm, ugf_hz = margin(data[:, 0], t)
        assert out[f"pm_{c}_deg"] == pytest.approx(pm, abs=1.0), c
    assert hand["int_0p"][0] - hand["int_5p"][0] > 10  # the loads differ enough to tell them apart
