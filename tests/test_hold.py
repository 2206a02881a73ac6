"""measure/hold.py: the zero-order hold, the z model of the integrator, and the phasor of a held waveform."""
import numpy as np
import pytest

from orctile.measure.hold import held_waveform, hold_response, phasor, z_pole

T = 2e-6


def test_hold_is_unity_at_dc_and_zero_at_the_clock():
    assert abs(hold_response(0.0, T) - 1) < 1e-12
    assert abs(hold_response(1 / T, T)) < 1e-12


def test_hold_lags_by_half_a_period():
    # at f = 1/(4T) the delay T/2 is -45 degrees; a lead (wrong sense) gives +45
    assert np.degrees(np.angle(hold_response(1 / (4 * T), T))) == pytest.approx(-45.0)
    assert abs(hold_response(1 / (4 * T), T)) == pytest.approx(np.sinc(0.25))


@pytest.mark.parametrize("delay", [0, 1])
def test_z_pole_dc_gain_is_b_over_1_minus_a(delay):
    assert z_pole(0.0, 0.75, 0.5, T, delay) == pytest.approx(2.0)


def test_one_period_delay_lags_by_wt():
    f = 25e3
    lag = np.angle(z_pole(f, 0.7, 0.3, T, 1) / z_pole(f, 0.7, 0.3, T, 0))
    assert lag == pytest.approx(-2 * np.pi * f * T)


@pytest.mark.parametrize("a", [0.0, 1.0, -0.2])
def test_z_pole_outside_unit_interval_raises(a):
    with pytest.raises(ValueError, match="outside"):
        z_pole(1e3, a, 0.1, T)


def test_held_waveform_step_with_and_without_delay():
    x = np.ones(3)
    assert list(held_waveform(x, 0.5, 1.0, 0)) == [1.0, 1.5, 1.75]
    assert list(held_waveform(x, 0.5, 1.0, 1)) == [0.0, 1.0, 1.5]
    with pytest.raises(ValueError, match="neither"):
        held_waveform(x, 0.5, 1.0, 2)


def test_phasor_of_a_known_cosine():
    f = 1e3
    t = np.arange(1000) / 1e6  # one tone period
    assert phasor(0.3 * np.cos(2 * np.pi * f * t - 0.4) + 0.1, t, f) == pytest.approx(0.3 * np.exp(-0.4j))


def test_phasor_refuses_a_partial_period_and_unequal_lengths():
    t = np.arange(1001) / 1e6
    with pytest.raises(ValueError, match="whole number"):
        phasor(np.cos(2 * np.pi * 1e3 * t), t, 1e3)
    with pytest.raises(ValueError, match="equal-length"):
        phasor(np.zeros(3), np.zeros(4), 1e3)


def test_held_integrator_follows_z_times_hold_not_z():
    """Second simulation: the held waveform of the ideal integrator (a = 11/15) at 25 kHz against the models."""
    a, f, sub = 11 / 15, 25e3, 32
    n = np.arange(20 * 100)
    y = held_waveform(np.cos(2 * np.pi * f * n * T), a, 1 - a, 0)
    keep = n >= 1000
    t = (np.repeat(n[keep], sub) + np.tile((np.arange(sub) + 0.5) / sub, keep.sum())) * T
    meas = phasor(np.repeat(y[keep], sub), t, f)
    z = z_pole(f, a, 1 - a, T, 0)
    assert abs(meas - z * hold_response(f, T)) < 1e-4
    assert abs(meas - z) > 0.1  # the hold alone moves it by 0.11: a model without it is off by that much
