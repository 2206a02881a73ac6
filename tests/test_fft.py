"""orctile.measure.fft and the sine bench's reader (orctile.measure.sine): a tone with a DC offset and a -70 dB third
harmonic reads 70 dB (DR9), spurs just either side of 60 dB, the lower of two loads in both orders, records that are
not coherent or not uniform, missing or garbled samples, the FFT against a direct DFT, and the bench's own deck on
bench-only ideal cells against the sampled integrator's magnitude at 5 kHz."""
import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from orctile.design import trim
from orctile.measure import fft, sine

ROOT = Path(__file__).resolve().parents[1]
N = 100


def record(amplitude=1.25, dc=1.65, spurs=((3, -70.0),), tone=1, n=N, phase=0.3):
    """A coherent record: the tone on bin `tone`, each spur (bin, dB under the tone) at a phase of its own."""
    k = np.arange(n)
    x = dc + amplitude * np.sin(2 * np.pi * tone * k / n + phase)
    for i, (b, db) in enumerate(spurs):
        x += amplitude * 10 ** (db / 20) * np.sin(2 * np.pi * b * k / n + 1.1 * (i + 1))
    return list(x)


def test_tone_with_dc_and_a_third_harmonic_at_70_db():
    r = fft.sfdr(record(), 1)
    assert r.sfdr_db == pytest.approx(70.0, abs=1e-6) and r.spur_bin == 3
    assert r.tone_amplitude == pytest.approx(1.25, rel=1e-9)
    # DC is left out: a 1.65 V offset 2.4 dB over the tone would otherwise read as the spur (DR9)
    assert fft.sfdr(record(dc=5.0), 1).spur_bin == 3


@pytest.mark.parametrize("db, ok", [(-59.9, False), (-60.1, True)])
def test_spur_just_either_side_of_60_db(db, ok):
    r = fft.sfdr(record(spurs=((7, db), (2, -80.0))), 1)
    assert r.spur_bin == 7 and (r.sfdr_db >= 60) == ok


def test_nyquist_bin_is_a_spur_and_dc_is_not():
    x = np.array(record(spurs=())) + 1e-3 * (-1.0) ** np.arange(N)  # bin N/2
    assert fft.sfdr(list(x), 1).spur_bin == N // 2


def test_lower_of_two_loads_in_both_orders():
    a, b = fft.sfdr(record(spurs=((3, -65.0),)), 1), fft.sfdr(record(spurs=((3, -72.0),)), 1)
    assert fft.lower({5.0: a, 0.0: b}) == (5.0, a)
    assert fft.lower({5.0: b, 0.0: a}) == (0.0, a)
    assert fft.lower({5.0: a, 0.0: a})[0] == 5.0
    with pytest.raises(fft.FftError):
        fft.lower({})


def test_fft_bins_against_a_direct_dft():
    x = record(spurs=((3, -70.0), (11, -75.0)))
    mag = np.abs(np.fft.rfft(x))
    for k in (1, 3, 11, 50):
        assert abs(fft.dft_bin(x, k)) == pytest.approx(mag[k], rel=1e-9, abs=1e-9)
    # a swapped sign of the exponent keeps the magnitude; a wrong bin does not
    assert abs(abs(fft.dft_bin(x, 3)) - mag[4]) > 1e-3


def test_coherence_and_spacing():
    ts = 2e-6
    assert fft.tone_bin([k * ts for k in range(N)], 5e3) == 1
    assert fft.tone_bin([k * ts for k in range(N)], 15e3) == 3
    with pytest.raises(fft.FftError):
        fft.tone_bin([k * ts for k in range(N)], 5.1e3)  # 1.02 periods
    with pytest.raises(fft.FftError):
        fft.tone_bin([k * ts for k in range(99)], 5e3)  # 0.99 periods
    with pytest.raises(fft.FftError):
        fft.tone_bin([k * ts + (1e-9 if k == 40 else 0) for k in range(N)], 5e3)  # one instant off
    with pytest.raises(fft.FftError):
        fft.tone_bin([k * ts for k in range(N)], 250e3)  # at N/2


@pytest.mark.parametrize("x, m", [([1.0] * 4, 1), (record()[:-1] + [float("nan")], 1), (record(), 0), (record(), 50)])
def test_bad_records_fail(x, m):
    with pytest.raises(fft.FftError):
        fft.sfdr(x, m)


def test_sampling_instants_close_phi_bar_after_the_settling():
    t = sine.sample_times_us()
    assert len(t) == N and t[0] > sine.SETTLE_US and t[0] - trim.PERIOD_US < sine.SETTLE_US + 1
    for x in t:
        assert x % trim.PERIOD_US == pytest.approx(trim.PERIOD_US / 2 - trim.SAMPLE_BEFORE_RISE_NS * 1e-3)
    assert fft.tone_bin([x * 1e-6 for x in t], sine.TONE_HZ) == 1


def printed(samples=None, drop=None, garble=None, done=True):
    samples = samples or {5.0: record(), 0.0: record(spurs=((2, -66.0),))}
    lines = [f"sine_l{load:g}p_y{k} = {v:.10e}" for load, vs in samples.items() for k, v in enumerate(vs)]
    if drop:
        lines.remove(next(l for l in lines if l.startswith(drop + " ")))
    if garble:
        lines.append(f"{garble} = 1.2x")
    return "\n".join(lines + (["sine_done = 1"] if done else []))


def test_reader_and_figures():
    got = sine.read_samples(printed())
    assert got[5.0] == pytest.approx(record(), abs=1e-9)
    figs = dict(line.split(" = ") for line in sine.figures(got, 4))
    assert float(figs["sfdr_5k_db"]) == pytest.approx(66.0, abs=1e-6) and figs["spur_bin"] == "2"
    assert float(figs["sfdr_5p_db"]) == pytest.approx(70.0, abs=1e-6)


@pytest.mark.parametrize("kw", [{"drop": "sine_l5p_y42"}, {"drop": "sine_l0p_y0"}, {"garble": "sine_l0p_y7"},
                                {"done": False}])
def test_reader_fails_on_a_missing_or_garbled_sample(kw):
    with pytest.raises(fft.FftError):
        sine.read_samples(printed(**kw))


def test_sine_deck_on_ideal_cells(tmp_path):
    """The bench's own deck with bench-only ideal cells: no spur above numerical noise, and the tone's amplitude that
    of the sampled integrator b/(e^(jwT) - a), b = 10/15, a = 11/15, at 5 kHz and 500 kHz (1.2253 V)."""
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=3.3\n")
    cells = [(ROOT / "tests/cases/integrator/ideal_cells.spice").read_text(),
             (ROOT / "cells/sc_integrator.spice").read_text()]
    log = trim.run(sine.deck(tmp_path / "header.spice", None, 4, cells), tmp_path, None, "sine")
    figs = dict(line.split(" = ") for line in sine.figures(sine.read_samples(log), 4))
    expected = 0.5 * (10 / 15) / abs(cmath.exp(2j * math.pi * 5e3 / 500e3) - 11 / 15)
    assert float(figs["amplitude_5p_v"]) == pytest.approx(expected, rel=1e-3)
    assert float(figs["sfdr_5k_db"]) > 100
