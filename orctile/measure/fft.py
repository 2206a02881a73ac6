"""Coherent FFT and SFDR of a sampled record (architecture section 6, the sine bench; design review DR9).

A record of N samples, uniformly spaced by Ts, holds a tone of frequency f over a whole number m of its periods
(N Ts f = m), so the tone falls on bin m and leaks into no other bin. SFDR is the tone's magnitude over the largest
other magnitude among bins 1..N/2: DC (bin 0) is left out (DR9), the Nyquist bin N/2 is in.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

COHERENCE_TOL = 1e-6  # N Ts f within this of a whole number of periods
SPACING_TOL = 1e-6  # relative spread of the sample spacing


class FftError(ValueError):
    """A record that is too short, not uniform, not coherent, or not finite."""


@dataclass(frozen=True)
class Sfdr:
    sfdr_db: float
    spur_bin: int
    tone_bin: int
    tone_amplitude: float  # peak amplitude of the tone, in the record's unit


def tone_bin(times: list[float], freq: float) -> int:
    """The bin of a tone at freq in a record at these instants; fails unless the spacing is uniform and the record
    holds a whole number of its periods."""
    t = np.asarray(times, dtype=float)
    if t.size < 8 or not np.all(np.isfinite(t)):
        raise FftError(f"a record needs 8 finite instants at least, got {t.size}")
    steps = np.diff(t)
    ts = steps.mean()
    if ts <= 0 or np.max(np.abs(steps - ts)) > SPACING_TOL * ts:
        raise FftError("the instants are not uniformly spaced")
    periods = t.size * ts * freq
    m = round(periods)
    if abs(periods - m) > COHERENCE_TOL or not 1 <= m < t.size / 2:
        raise FftError(f"the record holds {periods:.6f} periods of {freq:g} Hz, not a whole number below N/2")
    return m


def sfdr(values: list[float], m: int) -> Sfdr:
    """SFDR of a coherent record whose tone is on bin m."""
    x = np.asarray(values, dtype=float)
    n = x.size
    if n < 8 or not np.all(np.isfinite(x)):
        raise FftError(f"a record needs 8 finite samples at least, got {n}")
    if not 1 <= m < n / 2:
        raise FftError(f"tone bin {m} is outside 1..N/2 - 1")
    mag = np.abs(np.fft.rfft(x))  # bins 0..N/2
    spurs = [k for k in range(1, n // 2 + 1) if k != m]
    spur = max(spurs, key=lambda k: mag[k])
    if mag[spur] == 0:
        raise FftError("the record has no spur at all: an exact tone cannot be told from a void run")
    return Sfdr(20 * math.log10(mag[m] / mag[spur]), spur, m, 2 * mag[m] / n)


def dft_bin(values: list[float], k: int) -> complex:
    """One bin by the direct sum, sum x[n] e^(-j 2 pi k n / N): the cross-check of the FFT."""
    n = len(values)
    return sum(v * complex(math.cos(2 * math.pi * k * i / n), -math.sin(2 * math.pi * k * i / n))
               for i, v in enumerate(values))


def lower(by_load: dict[float, Sfdr]) -> tuple[float, Sfdr]:
    """(load, result) of the lower SFDR; a tie takes the heavier load."""
    if not by_load:
        raise FftError("no load was measured")
    load = min(by_load, key=lambda k: (by_load[k].sfdr_db, -k))
    return load, by_load[load]
