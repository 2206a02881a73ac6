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

## The op-amp's source

benches/study/opamp_noise.py: .noise of the extracted op-amp (`signoff sim signoff/integrator.toml loop --samples 0`,
its cells and each corner's header) in a noiseless copy of the phi-bar network (C_F + C_I = 1.5 pF to SUM, C_S + C_P =
1.4 pF to VREF, 5 pF of load, the loop bench's DC path marked noisy=0, design review m1), inoise referred to a source
in series with INP, fitted as S = w + k/f from 10 Hz to 1 MHz (orctile.measure.noise.fit_white_flicker); run at commit
cd51c32 (the tree's uncommitted changes were docs):

| corner | white, nV/sqrt(Hz) | k, V^2 | 1/f corner, kHz | NA at NT = 10 ns, uV | NAMP, uV | input-referred, 10 Hz to 10 kHz, uVrms (the table integrated) |
|---|---|---|---|---|---|---|
| tt | 20.12 | 4.783e-11 | 118.1 | 142.3 | 12.26 | 18.82 |
| slow_hot | 26.92 | 7.455e-11 | 102.9 | 190.3 | 15.30 | 23.46 |
| fast_cold | 15.68 | 3.151e-11 | 128.2 | 110.9 | 9.949 | 15.32 |

At tt the fit lies within 6 % of the table's density from 100 Hz to 1 MHz and 14 % under it at 10 Hz (the model's
flicker slope is a little steeper than 1/f there); above 1 MHz the input-referred density rises as the loop's gain
falls, outside the fit's band. trnoise's 1/f part has the one-sided PSD NAMP^2 / (pi f) whatever NT, read on the
source alone in a transistor-free deck (tests/test_noise.py: k/f within five standard errors from 2 to 128 kHz on an
8 ms record; a one-off run with NT of 1 us and an 80 ms record read the same from 250 Hz to 256 kHz within 15 %).

## The hand estimate

orctile.measure.noise.hand_estimate, architecture section 6's: the sampled 2kT/C_S each period through y[n] = a y[n-1]
+ b x[n] and the band's share of a one-pole spectrum (tests/test_noise.py reads 89.2 and 44.0 uVrms at C_S = 1 pF,
a = 11/15, b = 10/15, 25 kHz, 27 C). At the drawn C_u (99.96 fF, docs/sizing.md; C_S = 999.6 fF), with the fit
bench's a = 0.7325 and b = 0.6699 and 24.89 kHz on the extracted top (docs/fit.md, rounded):

| temperature | in all, uVrms | 10 Hz to 10 kHz, uVrms |
|---|---|---|
| 27 C (tt) | 89.6 | 44.2 |
| 125 C | 103.2 | 50.9 |
| -40 C | 79.0 | 38.9 |

The op-amp's own input-referred noise from 10 Hz to 10 kHz is 15 to 23 uVrms (above); at DC an input-referred
source reaches VOUT times 1 + C_S/C_F = 3.5 (docs/psrr.md), so it could add up to 54 to 82 uVrms in the band, which
the estimate leaves out. Both together stay far under 250 uVrms.

## Inserting the sources

orctile.measure.noise.insert_series puts a source in series with the selected elements' terminals on a named net of
the extracted (merged) top: a switch's two devices (the gate on its phase or complement, drain and source on its two
nets; switch_devices) or the op-amp's input device on INP (opamp_input_devices), and fails, naming it, on a net, cell
or switch it can't find (tests/test_noise.py). On the merged extracted top of the clean-clone CI run of commit
f0ba533 every one of the nine switches selects its two devices and INP its one. A one-off run of the lf bench's deck
at tt on that top with ten 0 V sources inserted (each switch at its summing-side or output-side end, and INP) read
gain 2.50659 and f3db 24.8945 kHz against the run's 2.50653 and 24.8879 kHz (0.002 % and 0.03 %, inside the
settings study's bounds: the extra nodes move the time steps) and the offsets within 5 uV.

## Not built yet

The sources' values for each switch and corner (their on-resistance and node capacitance), the static case with its
match over octave bands from 8 to 128 kHz, the switching case by Welch over records, the hand estimate of architecture
section 6 beside the figure, and the row at each corner (signoff/pending).

The static case's cost is its open question. A one-off probe (the merged extracted top of the clean-clone CI run of
commit f0ba533 at tt, CLK held low so the phi-bar network is on, the loop bench's DC paths from VOUT to SUM and from
INP to VREF marked noisy=0, the op-amp's white source alone at INP with NT = 10 ns, the lf bench's settings, steps of
at most 10 ns) took 98.1 s of CPU for 200 simulated us, 0.49 s a us: a record of 2 ms, which octave bands from 8 kHz
need, would take about 16 min a corner against the bench's 6 (architecture section 10), before the switches' 4kTR
sources, whose NT of a tenth of a switch's RC (about 0.1 to 0.2 ns) would force a hundred times the time points.
