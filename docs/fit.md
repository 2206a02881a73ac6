# Integrator: the five-tone fit

The fit bench (orctile.measure.fit; architecture section 6, design review IR4 and the second review's case 2) drives
VIN with 1 Vpp about VREF at 5, 10, 15, 20 and 25 kHz, each tone in its own transient of one ngspice run, at the 5 pF
VOUT load and the committed trim table's code for its corner. After 64 us of settling it takes the fundamental phasor
of the continuous VOUT against VIN's over one tone period (wrdata, put on a 1 ns grid), and fits three forms, each
with a free real gain b and a free pole, by least squares over the five complex points:

- b z/(z - a) times the output hold, the circuit's form: VIN is sampled at the CLK fall that ends phi (phi-prime, on
  C_S's summing-side plate, opens first), VOUT settles to the new sample in the phi-bar that follows at once and C_I
  holds it through the next phi, so each sample is held for one period from its own sampling instant: the hold is
  sinc(fT) e^(-j pi f T) referred to the sampling instant, times e^(-j 2 pi f d) for the step delay d, the time
  phi-bar takes to close after the CLK fall and VOUT to settle, read from the records (the first moment of each
  step's shortfall; the bench's docstring gives the sum);
- b/(z - a) times the same hold and delay, the form in "Switched Capacitor Integrator Design and Simulations",
  section "Analysis of the SC Integrator", whose Vin(t1) = z^-1 Vin(z) puts the sample one period earlier than the
  circuit takes it;
- b w_p/(s + w_p), the s model as that reference's section "PAC Simulation" plots it, without the hold's delay.

A residual is sqrt(sum |H - form|^2) over the five tones, in V/V. fit_f3db_khz is the first form's, from its a by
the lf bench's formula. follows_s is between the reference's two forms, as the specification asks: 1 when the s
model's residual is below the reference's z form's. z_beats_s is 1 when the circuit's form fits better than the s
model.

## The fit at tt on the extracted top

From `signoff run signoff/integrator.toml` at commit f0ba533 (`.ci/run` in a clean clone; spec/fit/tt): the
extracted top (Magic's extraction, its parallel fingers merged, orctile.measure.fingers) with C_F's top-plate reset at
tgate_sum's size (docs/psrr.md), the committed trim table's code 4, 5 pF. The row fit_f3db was met: 24.9762 kHz
against 23.75 to 26.25 kHz.

| form | DC gain | b | pole | -3 dB, kHz | residual, V/V |
|---|---|---|---|---|---|
| b z/(z - a) x hold, step delay 84.13 ns | 2.50403 | 0.669868 | a = 0.732484 | 24.9762 | 0.00354759 |
| reference's b/(z - a) x hold, same delay | 2.28957 | 0.921232 | a = 0.597639 | 41.9001 | 0.34703 |
| s model b w_p/(s + w_p) | 2.52 | | w_p / 2 pi = 24.1081 kHz | 24.1081 | 0.0234482 |

Without the step delay (the hold alone) the circuit's form reads 24.5471 kHz (f3db_z_no_delay_khz), 1.7 % lower.

The circuit follows b z/(z - a) times the hold: its residual is 6.6 times smaller than the s model's and 98 times
smaller than the reference's z form's (z_beats_s = 1). Between the reference's own two forms the s model fits better
(follows_s = 1), as the reference's section "PAC Simulation" found: its z form lags the circuit by one clock period,
360 f T degrees, and its fit can only bend the pole out to 41.9 kHz and the gain down to 2.29 to meet the phase.

| tone, kHz | measured magnitude, V/V | measured phase, deg | the reference's one-period lag, deg |
|---|---|---|---|
| 5 | 2.45644 | -11.6638 | 3.6 |
| 10 | 2.32295 | -22.4806 | 7.2 |
| 15 | 2.14087 | -31.9006 | 10.8 |
| 20 | 1.94739 | -39.8749 | 14.4 |
| 25 | 1.76095 | -46.4417 | 18.0 |

Beside the lf bench of the same run (spec/lf/tt, code 4, 5 pF): gain 2.50653 and 24.8957 kHz; the fit reads 2.50403
and 24.9762 kHz, 0.10 % lower and 0.32 % higher. The run of commit 202c4f6, before the mend, read 24.9763 kHz, gain
2.5059 and residuals 0.00357, 0.347 and 0.0235.

![fit at tt](pictures/fit_tt.png)

*Measured magnitude and phase at the five tones against the three fitted forms (the z forms with the hold and the
step delay), and each form's distance from each measured point; drawn by `python -m orctile.views.fit_plot` from
the run above.*

## The fit on the schematic (history)

`signoff sim signoff/integrator.toml fit --corner tt --samples 0 --schematic` at commit 2f58d44 with uncommitted
changes (the bench's first run; the integrator and every cell in it from their schematic netlists, the simulator
settings of that time: Sparse, Gear, reltol 2e-4, steps of at most 10 ns): fit_f3db_khz 24.9902, step delay
66.56 ns, residuals 0.00369 (b z/(z - a) with the hold), 0.345 (the reference's b/(z - a), 41.94 kHz) and 0.0199
(the s model, 24.21 kHz); the trim table's tt row of that time (code 4, 5 pF, the lf bench at commit 080f69d on
the schematic) read 2.49082 and 24.9372 kHz. `make signoff-integrator` at commit 5fa765f ran the bench on the
extracted top at the old settings: 24.976 kHz, residuals 0.0035, 0.347 and 0.0234.

## Choices

Model figures in this list come from one-off Python runs of the bench's functions (orctile.measure.fit) at commit
2f58d44 with uncommitted changes, not committed; the ideal cells' from the deck of tests/test_fit.py's last test.

- The step delay. Referred to the sampling instant alone, the hold leaves the z form 0.2 % low for every 10 ns by
  which VOUT's steps come late. On the bench-only ideal cells (phi-bar 15 ns after the CLK fall, then a 26 ns
  op-amp time constant) the bench read a step delay of 42.166 ns and 24.8927 kHz with it, 24.6773 kHz without it,
  against 24.88 kHz; at tt it read 66.56 ns. The delay is counted from the CLK fall, so it also holds the few ns by
  which phi-prime opens after the fall (the bench probes only ports); that part makes the z form read about 0.02 %
  high per ns.
- The s model carries no hold delay. With e^(-j pi f T) the held ideal integrator's s residual rises from 0.010 to
  0.175, which would make the s model an easier loser than the reference's plotted form.
- The 15 kHz record is one tone period, 66.667 us, not the 200 us (three tone periods) that would also be whole clock
  periods. Over 66.667 us the held output's images at k fs +- f leak into the phasor: 9.0e-4 of |H| (0.04 deg) in
  the held ideal integrator, against under 1e-5 at the other tones, and the fitted -3 dB frequency reads 0.04 % high
  (24.8906 kHz from the bench's records; 24.8816 kHz with a 200 us record at 15 kHz, as from exact phasors). 200 us
  would add 133 us to the run's 776.7 simulated us.
- follows_s compares the reference's two forms, as the specification asks, so an exact z circuit reads 1 (design
  review IR4: the reference's z form lags it by a period); the report and z_beats_s say which form the circuit
  follows.

## The held ideal integrator (design review IR4)

The samples of y[n] = a y[n-1] + b x[n], a = 11/15, b = 10/15, at 500 kHz, each held one period
(hold.held_waveform), on the bench's records and grid, read by the bench's own functions (as tests/test_fit.py builds
them; a one-off Python run at commit 2f58d44 with uncommitted changes, and, for the exact phasors, the same forms fitted
to b z/(z - a) times the hold at the five tones):

| figure | review | bench's records | exact phasors |
|---|---|---|---|
| fixed 0.674/(z - 0.7304) x hold, residual | 0.879 | 0.8796 | 0.8789 |
| fixed 2.5 / (1 + j f / 25 kHz), residual | 0.050 | 0.0492 | 0.0500 |
| fitted b/(z - a) x hold, kHz | 41.65 | 41.6677 | 41.6478 |
| fitted b z/(z - a) x hold, kHz | 24.88 | 24.8906 | 24.8816 |
| fitted b z/(z - a) x hold, residual | zero | 0.00167 | 3.5e-8 |
| fitted s model, kHz and residual | | 24.4347, 0.0103 | 24.4262, 0.0101 |
| z_beats_s, follows_s | | 1, 1 | 1, 1 |

The bench's own deck on the ideal cells (tests/test_fit.py, the last test) read 24.8927 kHz and 41.6774 kHz in the
reference's form; the one-off run above read it with the helper's first definition of follows_s (the s model against
the circuit's form, 0), which is now z_beats_s.

## Cost

The fit's run in `.ci/run` on a clean clone of commit 202c4f6 took 543 s from its command to its log, beside the signoff
run's other jobs on 8 cores; its deck run again alone with ngspice (one core, other runs on the machine) took 585.1 s of
CPU for 776.7 simulated us, 0.75 s a us, at the bench's setting (KLU, trapezoidal, reltol 2e-4, steps of at most 50
ns). The target is 7 min (architecture section 10): unmet, listed in signoff/pending's budget comment, with what was
tried in docs/budget.md. The schematic's first run at the old setting took 573.1 s of CPU (0.74 s a us).
