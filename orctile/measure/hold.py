"""Sampled-and-held output of a discrete-time block: the zero-order hold's response and the fundamental phasor of a
held waveform (second review of the plan, case 2: the fit bench's z model must carry the hold)."""
from __future__ import annotations

import numpy as np


def hold_response(f_hz: np.ndarray | float, period_s: float) -> np.ndarray | complex:
    """Zero-order hold over one period T, referred to the sampling instant: sinc(fT) e^(-j pi f T)."""
    f = np.asarray(f_hz, dtype=float)
    return np.sinc(f * period_s) * np.exp(-1j * np.pi * f * period_s)


def z_pole(f_hz: np.ndarray | float, a: float, b: float, period_s: float, delay: int = 0) -> np.ndarray | complex:
    """b z^(1-delay) / (z - a) at z = e^(j 2 pi f T): delay 0 is b z/(z-a), delay 1 is b/(z-a)."""
    if not 0 < a < 1:
        raise ValueError(f"pole {a} is outside (0, 1)")
    z = np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) * period_s)
    return b * z ** (1 - delay) / (z - a)


def held_waveform(x: np.ndarray, a: float, b: float, delay: int = 0) -> np.ndarray:
    """Samples y[n] = a y[n-1] + b x[n - delay] of the ideal integrator, each held for one period."""
    if delay not in (0, 1):
        raise ValueError(f"delay {delay} is neither 0 nor 1")
    y = np.zeros(len(x))
    for n in range(len(x)):
        prev = y[n - 1] if n else 0.0
        xin = x[n - delay] if n - delay >= 0 else 0.0
        y[n] = a * prev + b * xin
    return y


def phasor(y: np.ndarray, t_s: np.ndarray, f_hz: float) -> complex:
    """Fundamental phasor of y(t) over a whole number of tone periods: 2 mean(y e^(-j w t))."""
    if len(y) != len(t_s) or len(y) < 2:
        raise ValueError("phasor needs equal-length y and t of at least two points")
    dt = t_s[1] - t_s[0]
    periods = len(y) * dt * f_hz
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError(f"record holds {periods:.6f} tone periods, not a whole number")
    return complex(2 * np.mean(y * np.exp(-2j * np.pi * f_hz * t_s)))
