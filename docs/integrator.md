# Integrator: sc_integrator on its schematic

The parasitic-compensated switched-capacitor integrator of "Switched Capacitor Integrator Design and Simulations"
(section "Analysis of the SC Integrator"), as architecture section 5 plans it: 500 kHz, gain 2.5, pole 25 kHz, VOUT
loads 0 to 5 pF. The schematic is cells/sc_integrator.spice, written in SPICE, not generated; its layout is not
built yet, so every figure here is of the schematic (signoff's ROW/schematic items), with the project's cells:
clockgen and opamp_miller from their hand-written schematics, cap_array, tgate and trim_switch from netlists/.

Ports, in this order: VDD VSS VREF IBIAS CLK VIN VOUT TRIM2 TRIM1 TRIM0.

## Switch table

Every switch is the project's tgate cell (NMOS 10/0.45 um, PMOS 20/0.40 um; docs/primitives.md) but the two
summing-side switches, tgate_sum (a quarter of it: NMOS 2.5/0.45 um in one finger, PMOS 5/0.40 um in two fingers of
the same 2.5 um), and the trim bits' static switches, trim_switch (NMOS 0.3/0.45 um to V2 when the bit is 1, PMOS
0.3/0.40 um to VREF when it is 0).
tests/test_lf.py (test_each_switch_is_on_its_phase) reads the table below from the schematic.

| switch | phase | nets | size | role |
|---|---|---|---|---|
| XSVIN | phi | VIN - V1 | NMOS 10/0.45, PMOS 20/0.40 um | C_S's input plate samples VIN |
| XSV2REF | phi-prime | V2 - VREF | NMOS 10/0.45, PMOS 20/0.40 um | C_S's top plate held at VREF; opens first, so VIN's switch opens on a floating plate (IR1) |
| XSV1REF | phi-bar | V1 - VREF | NMOS 10/0.45, PMOS 20/0.40 um | C_S's input plate to the reference |
| XSV2SUM | phi-bar-prime | V2 - SUM | NMOS 2.5/0.45, PMOS 5/0.40 um (tgate_sum) | C_S's top plate to the summing node |
| XSFTREF | phi | CFT - VREF | NMOS 10/0.45, PMOS 20/0.40 um | C_F's top plate to the reference (C_F holds no charge after phi, IR2) |
| XSFBREF | phi | CFB - VREF | NMOS 10/0.45, PMOS 20/0.40 um | C_F's bottom plate to the reference |
| XSFTSUM | phi-bar-prime | CFT - SUM | NMOS 2.5/0.45, PMOS 5/0.40 um (tgate_sum) | C_F's top plate to the summing node |
| XSFBOUT | phi-bar | CFB - VOUT | NMOS 10/0.45, PMOS 20/0.40 um | C_F's bottom plate to the output |
| XSMREF | phi-prime | INP - VREF | NMOS 10/0.45, PMOS 20/0.40 um | the mirror: C_C's node to the reference, in step with XSV2REF |
| XT0, XT1, XT2 | static, TRIM0..2 | T0..T2 - V2 or VREF | NMOS 0.3/0.45, PMOS 0.3/0.40 um | trim plates (1, 2, 4 sub-units of C_u/8) with C_S or off |

C_I is always across the op-amp (SUM - VOUT); C_C (INP - VREF) always on the non-inverting input. Every MIM top
plate faces SUM or INP; C_S's and the trim groups' bottom plates are V1 (tests/test_lf.py,
test_top_plates_face_the_summing_node_or_its_mirror).

Charge equation (the reference's, with K the op-amp's gain): in t1 (phi) V1 = VIN(t1), V2 = 0 (VREF) and C_F
holds (0 - 0); in t2 (phi-bar) V1 = 0, V2 = V3 = -VOUT/K. So H(z) = K C_S / ([C_S + (K+1)(C_F + C_I)] z -
(K+1) C_I), a = C_I/(C_F + C_I) = 11/15 and H(1) = C_S/C_F = 2.5 for large K. Bench-only ideal cells
(tests/cases/integrator/ideal_cells.spice: ideal switches, a one-pole op-amp of 100 dB and 10 MHz, ideal
capacitors) run on the same schematic through the lf bench's own routine read gain 2.49989 at both loads, f3db
24.8828 kHz (24.8816 for a = 11/15) and one code step 0.031243 (2.5/80): tests/test_lf.py,
test_ideal_switch_table_reads_a_of_11_15_and_gain_2_5.

## Two findings of the schematic runs

**phi-bar-prime.** With one phi-bar for every integrating switch, C_F's output-side switch (XSFBOUT, on VOUT, whose
channel charge follows the signal) opened together with its summing-side switch, and part of its charge reached the
summing node. Scratch decks outside the repository (the lf routine's deck with 30 periods a level, at tt, kit plain
models) read a gain of 2.438 at 5 pF against 2.501 at 0 pF, and 2.404 for a + step against 2.472 for a - step at 5
pF (a second-order term that would put HD2 near -47 dB at 1 Vpp). The clock generator now makes phi-bar-prime,
which opens before phi-bar as phi-prime does before phi (docs/clockgen.md); the summing-side switches XSV2SUM and
XSFTSUM run on it. The same scratch decks then read 2.4930 at 5 pF and 2.4934 at 0 pF; + and - steps 2.4918 and
2.4942 at 5 pF, 2.4996 and 2.4872 at 0 pF (0.5 % apart at 0 pF: a second-order term that the sine bench will
measure; signoff/pending, sfdr_5k).

**The mirror.** A first draft switched C_C's top plate to INP in phi-bar only, which left INP floating on its gate
and junctions in phi: the switch's charge moved INP by 0.4 V. C_C now sits on INP always, and INP is set to VREF in
phi-prime by XSMREF, the twin of XSV2REF (the reference: the node "is set to reference voltage" in one phase).
What it buys, from `python benches/study/mirror_offset.py` (the lf routine at each corner, kit plain models, the
schematic against a bench-only copy with XSMREF left out and INP on VREF), at commit 91994ac with the script not yet
committed:

| corner | offset at 5 pF, mV, drawn / without | offset at 0 pF, mV, drawn / without | gain at 5 pF, drawn / without |
|---|---|---|---|
| tt | 35.94 / 35.27 | 69.24 / 68.90 | 2.4939 / 2.4892 |
| slow_hot | 22.68 / 21.99 | 45.47 / 44.86 | 2.4933 / 2.4940 |
| fast_cold | 56.13 / 55.95 | 102.41 / 102.22 | 2.4927 / 2.4937 |

The twin moves the offset by under 1 mV: the offset comes from the summing-side switches (XSV2SUM, XSFTSUM) at the
end of phi-bar-prime, whose charge it does not mirror, and it depends on the load (the output's impedance when they
open). No row bounds the offset; at fast_cold and 0 pF it takes 0.1 V of the output's swing.

## The lf bench and the calibration routine

orctile.design.trim writes one ngspice deck whose `.control` block does the search (architecture section 6): three
transients from .ic at VREF; levels of 6 clock periods, VIN stepped in phi-bar and the code in phi; each level the
geometric extrapolation of the samples of periods 3 to 6, taken 20 ns before each CLK rise (the end of phi-bar, from
the bench's own CLK source). Transient 1 (5 pF, code 4) reads the offset level (VIN at VREF), the gain at code 4 and
the gain at code 0; the control language computes the step's weight and the code, round(4 + (2.5 - g4)/step),
clamped to 0..7 with trim_at_end = 1 (DR12). Transient 2 reads the gain at that code at 5 pF, transient 3 at 0 pF
against its own offset level (the offset depends on the load). orctile.measure.lf recomputes every level and the
code from the printed samples and fails where they differ; it prints the gain and f3db of the load farther from the
window's centre (IR6). Tests: tests/test_lf.py (levels, both orders, end codes in Python and in ngspice, garbled
prints, the sampling instant 50 ns into phi-bar reading 14 mV off on the ideal cells, IR5), tests/test_trim_table.py.

Levels of 6 periods, not the review's "about 8": at tt 8 periods cost 65 s a run and 6 periods 49 s against the 60 s
cap, the gains within 0.15 % and f3db within 1 % of each other (scratch runs of the same deck while other runs
shared the machine). The relative tolerance is 2e-4: at ngspice's 1e-3 a settled level moved by 3.7 mV and a run
stopped on a time step too small. Cost (docs/budget.md): one run, 75 simulated us, 50.1 s alone on a core, 0.67 s
per simulated us; the clock generator with its nine switch loads alone at the same settings 0.55 s per us, so the
clock generator is over four fifths of the cost.

The trim table, tests/cases/trim_codes.csv, from `make trim` at commit 080f69d (the schematic, C_C 26 units): code 4
at every corner; gain before trim 2.4925, 2.4954, 2.4935, after trim 2.4908, 2.4964, 2.4908 at 5 pF and 2.4902,
2.4902, 2.4931 at 0 pF, at tt, slow_hot and fast_cold. After signoff, `make
signoff-integrator` compares it with the codes of signoff's own lf runs and fails on a difference (IR7); report.json
holds no bench figure that no row names, so the comparison reads the lf runs' folders (spec/lf/CORNER).

## Figures of the signoff run

docs/integrator_runs.md and docs/pictures/sine_fft.png (`make integrator-report`) from `make signoff-integrator` at
commit a8a51d1 (17 min 34 s on 8 cores, 82.3 core-min). Its verdict was SIGNOFF FAIL for two faults of the project,
both mended since: the fit bench's own guard stopped its ngspice run after 600 s of wall time while the other runs
shared the machine (the guard is now signoff's 30 min; alone the run takes 9.6 min), and sfdr_5k's item on the
schematic had no pending row (now listed). On the schematic: gain_lf 2.4887 to 2.4937 and pole_3db 24.881 to 25.07
kHz at the three corners, the 30 samples 2.4827 to 2.5192 and 24.816 to 25.201 kHz, supply_current 153.8 to 157.9 uA,
each met; sfdr_5k 64.1, 67.0 and 59.6 dB, missed at fast_cold (0 pF; above). The same run planted cs_one_unit_short:
caught by spec:gain_lf, 2.3333 to 2.3376 at the three corners (code 7, at the end of its range), and miller_removed:
caught by spec:phase_margin, -5.16 to -0.78 deg. With C_C at 26 units the op-amp's rows read phase_margin 73.14 deg
and pm_hold 65.88 deg at worst (docs/opamp.md's tables are of the run at fc44a6d, C_C 23 units). The committed trim
table matched the run's codes at every corner. The fit bench's figures are in docs/fit.md.

## Supply

benches/supply.sp: -(mean i(VDD) + mean i(Vbias)) over 20 periods after 20, at 3.3 V, IBIAS from its own source
(DR8); tests/test_supply.py reads 110 and 60 uA on resistors of 33 and 66 kOhm with the 10 uA bias. The figures at
each corner are in docs/integrator_runs.md (the op-amp alone draws 150 to 159 uA with its bias, docs/opamp.md).

## Sizing and prediction

docs/sizing.md: C_P measured by the cp bench on the extracted cells (510, 504 and 513 fF at tt, slow_hot and
fast_cold; `make cp`), so C_C = 10 + 11 + 5 = 26 units; the finite-K prediction of H(1) and the pole from the op-amp's
DC gain on its extracted layout (`make dc-gain`), beside the lf bench's figures before trim (the trim table) with an
error budget: the extracted capacitor ratios put H(1) 0.21 to 0.32 % above the drawn 2.5, and the schematic's gain
before trim lies 0.19 to 0.38 % under the drawn prediction (switch charge and the rest, not separated further).

## Crossings

docs/crossings_lf.md (`make crossings-lf`): the lf bench once at each crossing of the specification's ranges beyond
its three corners (ss at -40 C and 3.0 V, ff at 125 C and 3.0 V, ss with bcs passives, ff with wcs passives), on the
schematic.
