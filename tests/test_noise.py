"""The noise bench's source sizing and spectra (orctile.measure.noise; design review NR3, DR10): hand values of each
sizing, limits just past and just inside, .noise tables and records missing or garbled, and in ngspice a bench-only
RC (10 kOhm, 1 pF, 27 C) in both sizings: the 4kTR source with NT of RC/10 reads 4kTR through the RC in its PSD, the
sampled-variance source with NT of 10 RC should read sqrt(kT/C) = 64.4 uV on the held node but reads about 0.92 of it
one RC after its own sample instants and 0.69 half-way (a listed miss: trnoise joins its samples linearly), and the
4kTR source at that NT holds 2 RC / NT of what the sampled source holds (the review's 23.2 against 64.4). trnoise
does not repeat whatever the seed, so the ngspice cases' tolerances are five standard errors of their estimates."""
import math
from pathlib import Path

import numpy as np
import pytest

from orctile.design import trim
from orctile.measure import noise

R, C, TEMP = 1e4, 1e-12, 27.0
RC = R * C


# ---- sizing

def test_static_na_is_4ktr_over_2nt():
    na = noise.static_na(R, TEMP, 1e-9, RC)
    assert na == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 * 1e4 / 1e-9), rel=1e-12)
    assert noise.white_psd(na, 1e-9, 0.0) == pytest.approx(4 * 1.380649e-23 * 300.15 * 1e4, rel=1e-12)


@pytest.mark.parametrize("nt, ok", [(0.999e-9, True), (1.0e-9, True), (1.001e-9, False)])
def test_static_nt_just_inside_and_just_past_a_tenth_of_rc(nt, ok):
    if ok:
        assert noise.static_na(R, TEMP, nt, RC) > 0
    else:
        with pytest.raises(noise.NoiseError):
            noise.static_na(R, TEMP, nt, RC)


@pytest.mark.parametrize("phase, ok", [(2.0e-6, True), (1.999e-6, False)])
def test_switching_nt_is_ten_rc_and_at_most_a_twentieth_of_the_phase(phase, ok):
    if ok:
        assert noise.switching_nt(1e-8, phase) == pytest.approx(1e-7)
    else:
        with pytest.raises(noise.NoiseError):
            noise.switching_nt(1e-8, phase)


def test_ktc_of_1_pf_at_27_c_is_64_4_uv():
    assert math.sqrt(noise.ktc(C, TEMP)) == pytest.approx(64.37e-6, rel=1e-3)
    assert noise.sampled_na(noise.ktc(C, TEMP)) == pytest.approx(64.37e-6, rel=1e-3)


@pytest.mark.parametrize("call", [lambda: noise.static_na(0, TEMP, 1e-9, RC), lambda: noise.ktc(0, TEMP),
                                  lambda: noise.sampled_na(float("nan")), lambda: noise.sampled_na(-1e-9),
                                  lambda: noise.kelvin(-300)])
def test_sizes_that_mean_nothing_fail(call):
    with pytest.raises(noise.NoiseError):
        call()


# ---- .noise tables and their integral

def test_integral_of_flat_one_over_f_and_rc_densities():
    f = np.logspace(0, 12, 241)
    assert noise.integrate(f, np.full_like(f, 1e-8), 10, 1e4) == pytest.approx(1e-16 * (1e4 - 10), rel=1e-9)
    assert noise.integrate(f, np.sqrt(1e-12 / f), 10, 1e4) == pytest.approx(1e-12 * math.log(1e3), rel=1e-9)
    rc = np.sqrt(4 * 1.380649e-23 * 300.15 * R / (1 + (2 * math.pi * f * RC) ** 2))
    assert noise.integrate(f, rc) == pytest.approx(noise.ktc(C, TEMP), rel=1e-2)


def test_a_band_outside_the_table_fails():
    f = np.logspace(1, 6, 11)
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, np.ones_like(f), 1, 1e4)
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, np.ones_like(f), 1e4, 1e3)


def test_read_noise_table_takes_ngspices_print_and_fails_on_a_garbled_one():
    text = "Index   frequency       onoise_spectrum\n------\n0\t1.000000e+00\t4.0e-09\n1\t1.000000e+01\t4.0e-09\n"
    f, v = noise.read_noise_table(text)
    assert list(f) == [1.0, 10.0] and list(v) == [4e-9, 4e-9]
    for bad in ("", "0\t1.0e+00\t4.0e-09\n", "0\t1.0e+01\t4e-9\n1\t1.0e+00\t4e-9\n",
                "0\t1.0e+00\t4e-9\n1\t1.0e+01\tnan\n", "0\t1.0e+00\t4e-9\n1\t1.0e+01\t-4e-9\n"):
        with pytest.raises(noise.NoiseError):
            noise.read_noise_table(bad)


# ---- Welch's PSD

def test_welch_reads_white_noise_and_fails_on_a_short_or_garbled_record():
    rng = np.random.default_rng(20261226)
    fs, sigma = 1e6, 1e-3
    f, psd, k = noise.welch(rng.normal(0, sigma, 1 << 16), fs, 1024)
    assert k == 127 and np.mean(psd[10:-10]) == pytest.approx(2 * sigma ** 2 / fs, rel=0.03)
    with pytest.raises(noise.NoiseError):
        noise.welch(np.zeros(1000), fs, 1024)
    with pytest.raises(noise.NoiseError):
        noise.welch(np.r_[np.zeros(4000), np.nan], fs, 1024)


# ---- the RC in ngspice, both sizings

def rc_run(tmp_path: Path, na: float, nt: float, tstop: float, step: float, r: float = R) -> np.ndarray:
    deck = "\n".join([
        "rc: a trnoise source behind R into C (tests/test_noise.py)",
        f"V1 a 0 dc 0 trnoise({na:.6g} {nt:.6g} 0 0)", f"R1 a b {r:g}", f"C1 b 0 {C:g}",
        ".control", "set num_threads=1", f"tran {step:g} {tstop:g} 0 {step:g}", "linearize v(b)",
        "wrdata rc.data v(b)", ".endc", ".end"]) + "\n"
    trim.run(deck, tmp_path, None, "rc")
    d = np.loadtxt(tmp_path / "rc.data")
    return d[:, 0], d[:, 1]


def test_the_4ktr_source_reads_4ktr_through_the_rc(tmp_path):
    nt = RC / 10
    na = noise.static_na(R, TEMP, nt, RC)
    t, v = rc_run(tmp_path, na, nt, 40e-6, 0.5e-9)
    f, psd, k = noise.welch(v, 1 / (t[1] - t[0]), 8192)
    band = (f >= 1e6) & (f < 16e6)
    hand = 4 * 1.380649e-23 * 300.15 * R / (1 + (2 * math.pi * f[band] * RC) ** 2) * np.sinc(f[band] * nt) ** 4
    ratio = np.mean(psd[band] / hand)
    stderr = 1 / math.sqrt(k * band.sum())
    assert abs(ratio - 1) < 5 * stderr, (ratio, stderr)


SWITCH_R, SWITCH_RC = 1e3, 1e3 * C  # a switch of 1 kOhm on 1 pF: ten RCs fit a twentieth of phi-bar's 960 ns
N_HELD = 10000
TOL = 5 / math.sqrt(2 * N_HELD)  # five standard errors of an rms from N_HELD samples


@pytest.fixture(scope="module")
def ktc_from_noise(tmp_path_factory):
    """kT/C of the switch's node from .noise of the RC, integrated (the switching sizing's route)."""
    deck = "\n".join(["rc noise (tests/test_noise.py)", "V1 a 0 dc 0 ac 1", f"R1 a b {SWITCH_R:g}", f"C1 b 0 {C:g}",
                      ".control", "set num_threads=1", "noise v(b) V1 dec 20 1 1e13", "setplot noise1",
                      "print onoise_spectrum", ".endc", ".end"]) + "\n"
    f, dens = noise.read_noise_table(trim.run(deck, tmp_path_factory.mktemp("ac"), None, "rcnoise"))
    return noise.integrate(f, dens)


def held(tmp_path: Path, na: float, phase_of_nt: float = 0.0) -> float:
    """The rms of the node held one RC after each of the source's sample instants (plus a share of NT)."""
    nt = noise.switching_nt(SWITCH_RC, 1e-6 - 40e-9)
    t, v = rc_run(tmp_path, na, nt, (N_HELD + 2) * nt, nt / 50, SWITCH_R)
    return float(np.std(np.interp(np.arange(1, N_HELD + 1) * nt + SWITCH_RC + phase_of_nt * nt, t, v)))


def test_noise_integrated_over_the_rc_is_ktc(ktc_from_noise):
    assert ktc_from_noise == pytest.approx(noise.ktc(C, TEMP), rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss (docs/noise.md): trnoise joins its samples linearly, so the RC "
                   "node never holds a whole sample: at NT = 10 RC the sampled-variance source holds about 0.92 of "
                   "sqrt(kT/C) one RC after its sample instants (57.5 to 59.0 uV against 64.4 in one-off runs of "
                   "2000 samples) and 0.69 of it half-way; the switching case must correct NA by this transfer or "
                   "put its sampling instants on the source's grid")
def test_the_sampled_variance_source_holds_ktc(tmp_path, ktc_from_noise):
    assert held(tmp_path, noise.sampled_na(ktc_from_noise)) == pytest.approx(math.sqrt(ktc_from_noise), rel=TOL)


def test_the_held_share_of_the_sampled_variance_source_and_its_phase(tmp_path, ktc_from_noise):
    """What the source delivers (each band five standard errors about a sweep of the phase in a one-off run): 0.85 to
    0.99 of sqrt(kT/C) one RC after its sample instants (0.92), 0.62 to 0.76 half-way between them (0.69)."""
    na = noise.sampled_na(ktc_from_noise)
    on_grid = held(tmp_path / "grid", na) / math.sqrt(ktc_from_noise)
    half_way = held(tmp_path / "half", na, 0.5) / math.sqrt(ktc_from_noise)
    assert 0.85 < on_grid < 0.99
    assert 0.62 < half_way < 0.76 and half_way < on_grid


def test_a_4ktr_source_at_ten_rc_holds_only_2rc_over_nt_of_what_the_sampled_source_holds(tmp_path, ktc_from_noise):
    """NR3: its PSD is still 4kTR below 1/NT, but NA^2 = 2kTR/NT is 2 RC / NT of kT/C (the review's 23.2 uVrms on 1 pF
    against 64.4); both sources pass the node's same share of their samples."""
    nt = noise.switching_nt(SWITCH_RC, 1e-6 - 40e-9)
    na_4ktr = math.sqrt(2 * noise.K_B * noise.kelvin(TEMP) * SWITCH_R / nt)
    ratio = held(tmp_path / "4ktr", na_4ktr) / held(tmp_path / "sampled", noise.sampled_na(ktc_from_noise))
    assert ratio == pytest.approx(math.sqrt(2 * SWITCH_RC / nt), rel=2 * TOL)


# ---- the op-amp's white plus 1/f fit, and trnoise's 1/f source alone (a transistor-free deck)

def test_the_fit_recovers_white_and_one_over_f_and_fails_on_a_band_without_points():
    f = np.logspace(1, 7, 61)
    w, k = 1e-16, 4e-12  # 10 nV/sqrt(Hz) white, corner at 40 kHz
    fw, fk = noise.fit_white_flicker(f, np.sqrt(w + k / f), 10, 1e7)
    assert fw == pytest.approx(w, rel=1e-6) and fk == pytest.approx(k, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.fit_white_flicker(f, np.sqrt(w + k / f), 2e7, 1e8)
    with pytest.raises(noise.NoiseError):
        noise.fit_white_flicker(f, np.sqrt(w * f / 1e4), 10, 1e7)  # a density that rises: k would be negative


def test_the_sizes_of_the_white_and_one_over_f_parts():
    assert noise.white_na(1e-16, 1e-9) == pytest.approx(math.sqrt(1e-16 / 2e-9))
    assert noise.flicker_namp(4e-12) ** 2 / math.pi == pytest.approx(4e-12)
    for bad in (lambda: noise.white_na(0, 1e-9), lambda: noise.flicker_namp(-1e-12)):
        with pytest.raises(noise.NoiseError):
            bad()


def test_trnoises_one_over_f_source_alone_reads_k_over_f(tmp_path):
    """NAMP = sqrt(pi k) reads k/f over three octave pairs, 2 to 128 kHz, from an 8 ms record (NT 0.1 us)."""
    k = 3e-11
    deck = "\n".join(["f: trnoise's 1/f part alone (tests/test_noise.py)",
                      f"V1 a 0 dc 0 trnoise(0 0.1u 1 {noise.flicker_namp(k):.6g})", "R1 a 0 1k", ".control",
                      "set num_threads=1", "tran 0.1u 8m 0 0.1u", "linearize v(a)", "wrdata f.data v(a)", ".endc",
                      ".end"]) + "\n"
    trim.run(deck, tmp_path, None, "f")
    d = np.loadtxt(tmp_path / "f.data")
    f, psd, segments = noise.welch(d[:, 1], 1 / (d[1, 0] - d[0, 0]), 8192)
    for lo in (2e3, 8e3, 32e3):
        band = (f >= lo) & (f < 4 * lo)
        ratio = np.mean(psd[band] * f[band]) / k
        assert abs(ratio - 1) < 5 / math.sqrt(segments * band.sum()), (lo, ratio)


# ---- inserting the sources by net name

CELLS = """* a flat extract, in the form of Magic's
.subckt sc_integrator VDD VSS VREF IBIAS CLK VIN VOUT TRIM2 TRIM1 TRIM0
X1 v2 phibarp sum VSS sg13_hv_nmos w=2.5u l=0.45u
X2 sum phibarpb v2 VDD sg13_hv_pmos w=5u l=0.4u
X3 cft phibarp sum VSS sg13_hv_nmos w=2.5u l=0.45u
X4 xop_tail inp xop_d2 xop_tail sg13_hv_pmos w=30u l=1u
X5 inp phipb VREF VDD sg13_hv_pmos w=20u l=0.4u
X6 inp VREF cap_cmim l=8.11u w=8.11u
C1 sum VSS 1f
.ends sc_integrator
"""


def test_a_switchs_source_takes_its_two_devices_end_on_the_net_and_nothing_else():
    out = noise.insert_series(CELLS, "sc_integrator", "sum", noise.switch_devices(("phibarp", "phibarpb"), "v2", "sum"),
                              "Vn_sv2sum", "dc 0 trnoise(1u 1n 0 0)")
    lines = out.splitlines()
    assert "X1 v2 phibarp sum_vn_sv2sum VSS sg13_hv_nmos w=2.5u l=0.45u" in lines
    assert "X2 sum_vn_sv2sum phibarpb v2 VDD sg13_hv_pmos w=5u l=0.4u" in lines
    assert "X3 cft phibarp sum VSS sg13_hv_nmos w=2.5u l=0.45u" in lines and "C1 sum VSS 1f" in lines
    assert lines[lines.index(".ends sc_integrator") - 1] == "Vn_sv2sum sum_vn_sv2sum sum dc 0 trnoise(1u 1n 0 0)"


def test_the_op_amps_source_takes_its_input_gate_not_the_reset_switch_or_c_c():
    out = noise.insert_series(CELLS, "sc_integrator", "inp", noise.opamp_input_devices("inp"), "Vn_op", "dc 0")
    assert "X4 xop_tail inp_vn_op xop_d2 xop_tail sg13_hv_pmos w=30u l=1u" in out
    assert "X5 inp phipb VREF VDD sg13_hv_pmos w=20u l=0.4u" in out and "X6 inp VREF cap_cmim" in out


@pytest.mark.parametrize("subckt, net, select, says", [
    ("sc_integrator", "sumx", noise.switch_devices(("phibarp",), "v2", "sumx"), "net sumx"),
    ("nokit_cell", "sum", noise.switch_devices(("phibarp",), "v2", "sum"), "no subckt nokit_cell"),
    ("sc_integrator", "sum", noise.switch_devices(("phip",), "v2", "sum"), "no element on net sum"),
])
def test_a_net_subckt_or_switch_it_cant_find_fails_with_its_name(subckt, net, select, says):
    with pytest.raises(noise.NoiseError, match=says):
        noise.insert_series(CELLS, subckt, net, select, "Vn", "dc 0")


def test_the_hand_estimate_of_architecture_section_6():
    """C_S of 1 pF (C_u = 100 fF), a = 11/15, b = 10/15, 25 kHz: 89 uVrms in all, 44 from 10 Hz to 10 kHz (at 27 C)."""
    total, band = noise.hand_estimate(1e-12, 27.0, 11 / 15, 10 / 15, 10, 1e4, 25e3)
    assert total == pytest.approx(89.2e-6, rel=2e-3) and band == pytest.approx(44.0e-6, rel=1e-2)
    with pytest.raises(noise.NoiseError):
        noise.hand_estimate(1e-12, 27.0, 1.0, 10 / 15, 10, 1e4, 25e3)
