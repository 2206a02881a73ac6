# Integrator: supply rejection (psrr)

The rows psrr_lf (stretch) and psrr_lf_held (held as binding by the project): at least 49 dB at every corner
(architecture sections 5.8 and 6; design review NR1, NR2, m2). The figures are of VOUT at the end of phi-bar with
ideal VIN and VREF sources. VOUT held through phi, as a stage that samples in phi takes it, fails 49 dB at tt and
slow_hot, and at every corner with VIN through 1 kOhm and VREF through 200 Ohm, because the summing-side switches'
charge released when phi-bar-prime opens follows VDD. A resistive VIN source also lowers the end-of-phi-bar figure.

## The bench

orctile.measure.psrr, a command bench on the extracted top (its parallel fingers merged, orctile.measure.fingers), the
trim table's code for its corner. One ngspice run, one transient a VOUT load (5 pF, then 0 pF), each four levels of the
lf bench's length (four periods, four samples at the ends of phi-bar): VIN at VREF with VDD at the corner's value (the
offset level), VDD + 50 mV, VDD - 50 mV, then VDD back and VIN at VREF + 0.25 V (the gain and the load's pole ratio).
VREF, IBIAS and CLK's levels stay at the corner's values: VREF and IBIAS come from the chip's reference and CLK from
its clock, not from VDD (design review m2); the clock generator and every switch inside the block run from VDD. TRIM
is held at the corner's VDD (a static code).

- **Extrapolation.** Near 49 dB the whole output move is 0.44 mV, too small for a level's own decay to be read (NR2),
  so each level is extrapolated with the same load's VIN-step ratio (orctile.measure.lf.level): a supply step reaches
  the output through the same first-order recursion as an input step, with the pole C_I/(C_F + C_I).
- **Timing.** VIN steps inside the phi-bar of a level's first period, as in the lf bench; VDD reaches VOUT at once, so
  it steps 1 us later, inside phi, after the last sample of the level before. A first draft stepped VDD with VIN and
  read 42.2 dB on the ideal cells' 55 dB case: the last sample of each level had already moved.
- **Reading VOUT.** `meas tran ... find v(vout) at=` keeps its result to seven digits in the control language (1 uV at
  VOUT, a quarter of a percent of the move at 49 dB); the bench reads each sample by the same linear interpolation
  between the two time points about the instant, with all of the simulator's digits. A move under 10 nV (about 140
  dB) is not read: the bench fails rather than print it.
- **Figure.** For each load L and sign s: gain_L = (level 3 - level 0) / 0.25 V, dvout_dvdd_L_s = (level 1 or 2 -
  level 0) / (+-50 mV), psrr = 20 log10(gain_L / |dvout_dvdd_L_s|); psrr_db is the lowest of the four.
- **Step size.** 50 mV. The response is not linear at this scale: at tt the + and - steps' slopes have opposite signs
  (the offset has its extremum near 3.3 V there), so a larger step would read a different quantity, and none is used.
- **Tests** (tests/test_psrr.py): on prints, each load and sign read against its hand figure, the lowest picked in
  every order of the loads and signs, each load judged with its own gain, 48.95 and 49.05 dB read on their sides of
  49, a move just under and just over the resolution, and missing, garbled, doubled or cut-short prints fail; in
  ngspice on the bench-only ideal cells, an op-amp input offset of k V per volt of VDD reaches VOUT times
  1 + C_S/C_F = 3.5, so k = 1.27e-3 reads 55 dB: the bench at its own deck and settings reads it within 0.5 dB
  (54.96 dB in a one-off run of the test's deck just before commit 6a089f7), and offsets that differ for the + and - steps read each
  sign's own slope within 3 %.

## Settings

The psrr bench joined the settings study (docs/simulator.md, section psrr; tests/cases/simulator/study_psrr.csv) on the
mended top at commit 6a089f7: each candidate's slopes dVOUT/dVDD against a reference run (Sparse, Gear, reltol 2e-5,
steps of at most 5 ns), bound 5.26e-4 V/V, the change that moves a 49 dB figure by 0.5 dB at the gain of 2.5 (the
issue's 0.5 dB near 49 dB). The held setting, klu-trap-1e-04-50n (the lf bench's), is the cheapest sound one: its
worst slope lay 3.96e-4 V/V from the reference's (tt, 0 pF, + step). In dB its figures lay within 0.7 dB of the
reference's at slow_hot and fast_cold (58.7 and 54.8 against 58.1 and 55.3 dB) and 4.2 dB under it at tt (67.8
against 72.0 dB), where the whole move is 0.06 mV: a bound of 0.5 dB at every level, the judgement's first form,
found no candidate sound at tt, and the judgement now takes the slopes.

## What set it, and the mend

Before the mend (the top of commit 3efa641, C_F's top-plate reset XSFTREF at tgate's size) the bench read 47.4 dB at
tt (5 pF, - step), 44.2 at slow_hot and 54.0 at fast_cold (`signoff sim signoff/integrator.toml psrr --samples 0` at
commit 3efa641 with the bench not yet committed, the deck as committed in 6a089f7, tt's samples still read by
`meas`), against
the review's estimate of 47.5 and 48.9 dB at tt.

Split into its sources (benches/study/psrr_split.py, at tt on that run's cells): VDD moved in one group of devices
at a time, the others on a copy of VDD held at 3.3 V. dVOUT/dVDD at 5 pF, + step, in mV per V:

| VDD moves in | before the mend (tt) | after (tt) | after (slow_hot) | after (fast_cold) |
|---|---|---|---|---|
| every device (the bench) | +8.81 | -0.87 | +1.78 | -4.54 |
| the clock generator: the switches' gate swing | +11.82 | +2.48 | +4.33 | -0.09 |
| the switches' PMOS bodies | -2.78 | -3.03 | -2.73 | -3.98 |
| the op-amp (its bias from IBIAS, its mirrors, the nulling resistor's gate) | +0.05 | -0.01 | -0.02 | +0.22 |
| the rest (the extraction's capacitances to VDD, dummies) | +0.51 | +0.08 | +0.01 | +0.39 |

The op-amp is not the source (about 86 dB alone before the mend, 79 to 95 dB after; architecture section 5.8 found
4.5 uV per volt at its output as a follower). The clocks' swing was: with each phase's drivers alone on the moving
VDD (before the mend, tt), phi +16.1, phi-prime +14.9, phi-bar +1.1 and phi-bar-prime -11.8 mV per V (the groups do
not add: the cancellations between phases move with the timing). Netlist experiments on the same cells
(psrr_split.py --sum-nmos, --sum-pmos, --resize; the run's cells edited, not the layout), psrr_db at tt unless named:

| experiment | psrr_db | output offset at 5 pF |
|---|---|---|
| none | 47.4 | 32.8 mV |
| summing-side switches' NMOS at a quarter of its width | 41.8 | 46.1 mV |
| summing-side switches' NMOS left out | 40.5 | 50.4 mV |
| summing-side switches' PMOS left out | 45.8 | 22.9 mV |
| summing-side switches PMOS alone, at 0.4 of its width | 40.0 | 44.2 mV |
| C_S's top-plate reset and its INP twin (XSV2REF, XSMREF) at a quarter | 56.1 | 24.3 mV |
| those two and C_F's top-plate reset (XSFTREF) at a quarter | 53.1 | 4.2 mV |
| the INP twin at 1.5 times | 58.4 | 27.5 mV |
| **C_F's top-plate reset (XSFTREF) at a quarter** | **62.9; 56.2 at slow_hot, 58.3 at fast_cold** | 12.7 mV |
| that and the INP twin at 1.25 times | 54.5; 61.2 at slow_hot | 10.1 mV |

C_F's top-plate reset switch leaves its channel charge on CFT when phi opens; CFT floats until phi-bar-prime joins
it to SUM, so the charge is integrated, and unlike C_S's top-plate reset it has no twin on INP. Its NMOS channel
charge follows VDD - VREF and its PMOS gate's swing follows VDD. The mend (commit c4d34b7): XSFTREF at tgate_sum's
size, in cells/sc_integrator.spice and the layout's switch group together, drc, lvs and pex clean. It only ever
passes VREF, so a quarter of tgate's channel settles CFT within the phase with margin. On the extracted mended top
(`signoff sim signoff/integrator.toml psrr --samples 0` at commit 6a089f7): 67.8, 58.7 and 54.8 dB at tt, slow_hot
and fast_cold (each corner's four figures in docs/psrr_runs.md); the output offset fell from 32.8, 24.4 and 42.4 mV
to 10.8, 7.1 and 15.4 mV at 5 pF. After the mend the switches' PMOS bodies (the body effect of tgates whose wells sit
on VDD) set the figure at fast_cold, where the clocks' term has cancelled.

## A second route

The lf bench's own deck with its VDD source alone at the corner's value +-50 mV, VREF and VIN's levels held at the
corner's VDD/2 (benches/study/psrr_offset.py on the cells of the run at commit 6a089f7): the offset's slope
(offset at +50 mV - offset at -50 mV) / 100 mV against the bench's (dvout_dvdd_plus + dvout_dvdd_minus) / 2, which
must agree within 10 %:

| corner | load | offset's slope, mV/V | bench's, mV/V | ratio |
|---|---|---|---|---|
| tt | 5 pF | -0.2456 | -0.2663 | 0.922 |
| tt | 0 pF | -0.1922 | -0.2033 | 0.945 |
| slow_hot | 5 pF | 2.1352 | 2.1728 | 0.983 |
| slow_hot | 0 pF | 2.5680 | 2.4683 | 1.040 |
| fast_cold | 5 pF | -4.0064 | -4.2066 | 0.952 |
| fast_cold | 0 pF | -4.3731 | -4.0147 | 1.089 |

## Signoff, the fault and the crossings

The integrator's signoff in `.ci/run` on a clean clone of commit f0ba533 (docs/psrr_runs.md, generated from it):
psrr_lf_held and psrr_lf met at every corner at the end of phi-bar, 67.8, 58.7 and 54.8 dB at tt, slow_hot and
fast_cold, the lowest of each corner's four figures (fast_cold: 5 pF, + step); every other row still met
(docs/integrator.md, section Figures on the extracted top).

tests/faults/cf_reset_full_size.patch draws XSFTREF at tgate's size again, in the schematic and the layout together
(LVS-clean): the top of before the mend, whose coupling survives a DC step (its charge is carried to SUM every
period). In that signoff run it was caught by spec:psrr_lf_held: 47.47, 44.18 and 54.03 dB at tt, slow_hot and
fast_cold, two corners under 49 dB, against the mended 67.8 and 58.7 dB, far beyond the bench's resolution (the
settings study's worst slope error, 0.4 mV per V, is 0.4 dB at 49 dB). C_C's bottom plate on VDD, the plan's first
fault, can't fail a low-frequency row (NR1) and is not used.

At the four crossings (`make crossings-psrr` at commit 6b95b98, the mended top; docs/psrr_runs.md, section The
crossings): 61.9 dB at ss_cold (ss, -40 C, 3.0 V), 61.4 at ff_hot_low (ff, 125 C, 3.0 V), 59.7 at ss_bcs and 57.5 at
ff_wcs, all met. The crossings' own corners take the code that the routine picked there (make crossings-lf:
tests/cases/trim_codes_crossings.csv, code 4 at both).

## Cost

One run a corner, two loads, 66 simulated us: the run at commit 6a089f7 took 56.6 s for the three corners side by
side on 8 cores, 160 s of CPU; the study's runs at the held setting 53.0 to 59.3 s of ngspice CPU a corner; against
60 s a corner (architecture section 10; docs/budget.md).
