# Integrator: output noise (noise_out)

The rows noise_out (stretch) and noise_out_held (held as binding by the project): at most 250 uVrms from 10 Hz to
10 kHz at every corner (architecture section 6, "The noise bench"; design review DR10, NR3, NR5, m1). The bench is
not built yet: signoff/pending holds the row. What is built is its sources' sizing and spectra, orctile.measure.noise,
with tests/test_noise.py.

## The sources

Device noise does not exist in an ngspice transient, so each source is a trnoise voltage source, TRNOISE(NA NT NALPHA
NAMP). Its white part is a sample of rms NA every NT, the samples joined linearly: one-sided PSD 2 NA^2 NT
sinc^4(f NT), 2 NA^2 NT well below 1/NT. A switch's source is sized two ways (NR3):

| sizing | NA | NT | what it must give |
|---|---|---|---|
| static (the .noise match) | sqrt(2 k T R / NT), 4kTR of the on-resistance | at most RC / 10 | 4kTR through the node, resolved where the node passes it |
| switching | sqrt(variance), the variance from .noise of the switch and its capacitor integrated over frequency (kT/C of the node) | at least 10 RC, at most a twentieth of phi-bar's width | kT/C held on the node when the switch opens |

## What the RC tests read

tests/test_noise.py runs a bench-only RC in ngspice at 27 C; tolerances are five standard errors of each estimate,
since trnoise does not repeat whatever the seed.

- 10 kOhm and 1 pF, NT = 1 ns (RC / 10), the static sizing: the PSD of the node by Welch over 40 us reads 4kTR / (1 +
  (2 pi f RC)^2) times the interpolation's sinc^4 from 1 to 16 MHz within its tolerance.
- 1 kOhm and 1 pF (RC 1 ns, so that ten RCs fit a twentieth of phi-bar's 960 ns): .noise of the RC integrated from 1 Hz
  to 10 THz gives kT/C within 2 % (64.4 uVrms). The sampled-variance source sized from it, NT = 10 ns, holds about
  0.92 of sqrt(kT/C) one RC after its own sample instants and 0.69 half-way between them (a one-off sweep of the
  sampling phase over 2000 samples: 57.5 to 59.0 uV on the grid, 44.4 uV half-way), not all of it: trnoise joins its
  samples linearly, so the node follows a ramp and never holds a whole sample. The test that it holds sqrt(kT/C) is a
  listed miss (xfail) in tests/test_noise.py; the test of what it does hold (0.85 to 0.99 on the grid, 0.62 to 0.76
  half-way) passes.
- A 4kTR source at that NT holds 2 RC / NT of what the sampled source holds (the ratio of the two rms figures is
  sqrt(0.2) within its tolerance): its PSD is still 4kTR below 1/NT, yet it carries a fifth of kT/C (the review's
  23.2 uVrms on 1 pF against 64.4).

For the switching case this means: the switch's source must either have its sampling instants (the switch opening,
one RC after a source sample) on the source's grid and NA scaled by the measured 1/0.92, or NA scaled by the
transfer at the phase it falls on (two thirds of the variance on average over a phase drawn at random). The bench,
when built, states which.

## Not built yet

The .noise of the extracted op-amp in the phi-bar network and its white plus 1/f fit, the 1/f source's own check in
a transistor-free deck, inserting the sources into the extracted netlist by net name, the static case with its match
over octave bands from 8 to 128 kHz, the switching case by Welch over records, the hand estimate of architecture
section 6 beside the figure, and the row at each corner (signoff/pending).
