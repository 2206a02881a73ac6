"""Shortest runs that show the two cases of the plan's second review (docs/review.md, section "Second review").

Case 1: a two-pole loop that just passes 55 degrees, with its output pole moved down by a heavier VOUT load.
Case 2: the ideal switched-capacitor integrator, a = 11/15 at fs = 500 kHz, whose output is held for a clock
period, measured at 25 kHz by the fundamental phasor, against the z model, the held z model and the s model.
Run: python benches/study/second_review.py
"""
import numpy as np
from scipy.optimize import brentq

from orctile.measure.hold import held_waveform, hold_response, phasor, z_pole


def two_pole_pm(wu: float, p2: float) -> tuple[float, float]:
    """Unity crossover and phase margin of wu / (s (1 + s/p2))."""
    wc = brentq(lambda w: wu / (w * np.hypot(1, w / p2)) - 1, 1e-6 * wu, 10 * wu)
    return wc, 90 - np.degrees(np.arctan(wc / p2))


def case1() -> None:
    p2 = brentq(lambda p: two_pole_pm(1.0, p)[1] - 55, 0.1, 10)
    wc, pm = two_pole_pm(1.0, p2)
    print(f"case1 p2_over_wc = {p2 / wc:.3f}")
    print(f"case1 pm_deg_light = {pm:.2f}")
    for fall in (5, 6):
        wc2, pm2 = two_pole_pm(1.0, p2 / fall)
        print(f"case1 output pole / {fall}: crossover x {wc2 / wc:.3f}, pm_deg = {pm2:.2f}")


def case2() -> None:
    a, fs, f = 11 / 15, 500e3, 25e3
    T, b = 1 / fs, 1 - a  # unity DC gain
    n_per_tone, tones, sub = round(fs / f), 200, 64
    n = np.arange(n_per_tone * tones)
    for delay in (0, 1):
        y = held_waveform(np.cos(2 * np.pi * f * n * T), a, b, delay)
        keep = n >= n_per_tone * tones // 2  # settled half, a whole number of tone periods
        t = (np.repeat(n[keep], sub) + np.tile((np.arange(sub) + 0.5) / sub, keep.sum())) * T
        meas = phasor(np.repeat(y[keep], sub), t, f)
        hz = complex(z_pole(f, a, b, T, delay))
        held = hz * complex(hold_response(f, T))
        hs = 1 / (1 + 1j * f / 25e3)
        show = lambda h: f"{abs(h):.4f} at {np.degrees(np.angle(h)):.1f} deg"
        print(f"case2 delay {delay}: z {show(hz)}, measured {show(meas)}, held z {show(held)}, s {show(hs)}")
        print(f"case2 delay {delay}: |meas - s| = {abs(meas - hs):.4f}, |meas - z| = {abs(meas - hz):.4f}, "
              f"|meas - held z| = {abs(meas - held):.5f}")


if __name__ == "__main__":
    case1()
    case2()
