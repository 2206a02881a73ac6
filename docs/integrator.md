# Integrator: sc_integrator

The parasitic-compensated switched-capacitor integrator of "Switched Capacitor Integrator Design and Simulations"
(section "Analysis of the SC Integrator"), as architecture section 5 plans it: 500 kHz, gain 2.5, pole 25 kHz, VOUT
loads 0 to 5 pF. The schematic is cells/sc_integrator.spice, written in SPICE, not generated, and the LVS reference
of the layout that orctile.blocks.sc_integrator draws (section Layout). The rows are signed off on the extracted
top (section Figures on the extracted top); the sections on the schematic runs are kept with their runs named.

Ports, in this order: VDD VSS VREF IBIAS CLK VIN VOUT TRIM2 TRIM1 TRIM0.

## Layout

docs/pictures/sc_integrator.png (`make pictures`); the route report, the couplings from the extraction and the
loop bench's wiring are in docs/layout.md (`make layout-report`, which names its `signoff extract` run). The bounding
box is 380.9 x 166.4 um, 63371 um2 (signoff's sc_integrator.area_um2). orctile.blocks.sc_integrator places:

- the capacitor array (C_S, C_F, C_I, C_C of 9, 4, 11 and 25 units and the trim sub-array, each in its dummy ring) at
  the origin;
- the op-amp turned by 270 degrees at the array's left, its input pair's two gate straps at the height of the top
  plates' straps, where C_I's (SUM) and C_C's (INP) end side by side;
- the switches in five phase groups (orctile.primitives.switch_group: a group's NMOS in one ptap ring, its PMOS in
  one ntap ring, the devices with no tie of their own, so a group without its ring fails the layout check): the
  summing-side pair (phi-bar-prime, tgate_sum's size) below the top straps' right ends, the phi-prime pair (XSMREF,
  XSV2REF) its mirror image above them, C_F's phi reset (tgate_sum's size) beside them, the phi and phi-bar pairs of
  the bottom plates under the array; the trim switches above the trim sub-array, each bit's plate joined to its
  switch by a Metal3 line that the block draws;
- the clock generator right of the array.

The router (orctile.route.router) joins every net but the clocks first, SUM and INP held to Metal3 and Metal4
(its net_layers option), long pins reached anywhere along them (max_access, through_pins); then the clocks, with a
halo round the nets that float while a switch moves: 2 um round SUM and INP, 1 um round the plates V2, CFT and
T0 to T2, open only at each group's own gate lines. The block then measures SUM against INP (56.15 and 52.06 um, both
Metal3 and Metal4, 7.3 % apart; bound 10 %) and the clocks' nearest approach to a quiet net (1.31 um, PHIBARP by
T2); tests/test_sc_integrator_layout.py holds the design to both. From the extraction (docs/layout.md) SUM couples
0.19 fF to PHIBARP and 0.30 fF to PHIBARPB, INP 0.32 fF to PHIP and 0.53 fF to PHIPB, each its own group's clock at
its own switch; no other clock reaches either. signoff/layout_rules.toml's sc_integrator entry: every MOS in a ring
of its type, both arrays' dummy rings, the centroids of CFT, SUM and INP in the main array and of T0 to T2 in the
trim array (internal nets labelled in the top cell; C_S's V2 has units in both arrays and is held by cap_array's
entry).

Three things the extracted top showed, each mended:

- The trim. With the clocks kept off SUM and INP only, the extraction coupled 1.7 fF of phi onto the trim plate T2:
  with bit 2 set (code 4) phi's edge threw charge through T2 onto C_S's floating top plate, so the output offset
  moved with the code by about 20 mV. The routine reads each gain against its load's offset level at code 4, so at
  fast_cold it picked code 3 and read 2.409 at 5 pF (`make signoff-integrator` at commit 615f589; its
  build/signoff folder was emptied by a later run, the figures are from its log). The plates are now kept clear
  too, and the same bench reads code 4, gain 2.5131 at fast_cold with one code step of 0.0367 (1.47 %; `signoff sim
  signoff/integrator.toml lf --corner fast_cold --samples 0` with the changes of commit eda9893 not yet committed).
- C_P on the drawn top (orctile.measure.cp_top, docs/sizing.md) depends on C_C itself: the array's coupling from
  C_I's top plate to C_C's is part of what the summing node sees. With 26 units of C_C it read 447.2 fF at worst
  (4.47 units, so 25); with 25 it read 393.9 fF (3.94 units, so 25), 386.9 fF with C_F's top-plate reset at
  tgate_sum's size (`make cp` at commit 4262699) and 385.8 fF as built now (`make cp` at commit 064ea35). C_C is 25
  units, the count that agrees with the measurement it makes; cap_array is signed off again at that count in CI.
- The cost. Magic writes every finger as a device (287 against the schematic's 115), and the lf run took 165 s. The
  command benches (lf, sine, fit) merge parallel fingers first (orctile.measure.fingers; tests/test_fingers.py
  compares the kit's model on two fingers and on their merged device, within 1e-6): 112 devices, 61 s a run. On one
  lf deck the merged and unmerged netlists gave gains of 2.50976 and 2.50864 and samples within 0.28 mV
  (decks of `signoff sim` at commit da8ee0b's layout, run again outside the repository). The supply bench is a
  command bench on the merged fingers too (orctile.measure.supply); the loop bench, a deck bench, takes signoff's
  netlist as it is.

## Switch table

Every switch is the project's tgate cell (NMOS 10/0.45 um, PMOS 20/0.40 um; docs/primitives.md) but the two
summing-side switches and C_F's top-plate reset, tgate_sum (a quarter of it: NMOS 2.5/0.45 um in one finger, PMOS
5/0.40 um in two fingers of the same 2.5 um; the reset since commit c4d34b7, docs/psrr.md), and the trim bits' static
switches, trim_switch (NMOS 0.3/0.45 um to V2 when the bit is 1, PMOS
0.3/0.40 um to VREF when it is 0).
tests/test_lf.py (test_each_switch_is_on_its_phase) reads the table below from the schematic.

| switch | phase | nets | size | role |
|---|---|---|---|---|
| XSVIN | phi | VIN - V1 | NMOS 10/0.45, PMOS 20/0.40 um | C_S's input plate samples VIN |
| XSV2REF | phi-prime | V2 - VREF | NMOS 10/0.45, PMOS 20/0.40 um | C_S's top plate held at VREF; opens first, so VIN's switch opens on a floating plate (IR1) |
| XSV1REF | phi-bar | V1 - VREF | NMOS 10/0.45, PMOS 20/0.40 um | C_S's input plate to the reference |
| XSV2SUM | phi-bar-prime | V2 - SUM | NMOS 2.5/0.45, PMOS 5/0.40 um (tgate_sum) | C_S's top plate to the summing node |
| XSFTREF | phi | CFT - VREF | NMOS 2.5/0.45, PMOS 5/0.40 um (tgate_sum) | C_F's top plate to the reference (C_F holds no charge after phi, IR2); its channel charge reaches SUM with no twin on INP, so a quarter of tgate (docs/psrr.md) |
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
transients from .ic at VREF; levels of 4 clock periods, VIN stepped in phi-bar and the code in phi; each level the
geometric extrapolation of the samples of periods 1 to 4 after the step's first transfer, taken 20 ns before each CLK
rise (the end of phi-bar, from the bench's own CLK source). Transient 1 (5 pF, code 4) reads the offset level (VIN at VREF), the gain at code 4 and
the gain at code 0; the control language computes the step's weight and the code, round(4 + (2.5 - g4)/step),
clamped to 0..7 with trim_at_end = 1 (DR12). Transient 2 reads the gain at that code at 5 pF, transient 3 at 0 pF
against its own offset level (the offset depends on the load). orctile.measure.lf recomputes every level and the
code from the printed samples and fails where they differ; it prints the gain and f3db of the load farther from the
window's centre (IR6). Tests: tests/test_lf.py (levels, both orders, end codes in Python and in ngspice, garbled
prints, the sampling instant 50 ns into phi-bar reading 14 mV off on the ideal cells, IR5), tests/test_trim_table.py.

Levels of 4 periods (51 simulated us a run). The first levels were 6 periods long (75 us), the review's "about 8"
cut for cost; the levels study (docs/simulator.md, section Length of an lf level) then ran transient 1 with levels of
14 periods at the tight reference setting and read each level from the four samples at periods k to k + 3, k = 1 to
10: at every corner the gains moved by at most 0.02 % and f3db by at most 0.09 % over k, so the window from period
1 reads the settled level and the levels were cut to 4 periods. The simulator setting, KLU with trapezoidal
integration, reltol 1e-4 and steps of at most 50 ns, is the study's cheapest setting whose every lf figure lies
within its bound of the reference at every corner and at three mismatch samples (docs/simulator.md; it comes from
orctile.design.simulator). Under trapezoidal integration the ideal cells' trim step reads 0.28 % under the hand
value of one sub-unit (tests/test_lf.py, a listed miss; on the extracted top the study holds the setting within
0.05 % of the reference). The cost is in docs/budget.md.

The trim table, tests/cases/trim_codes.csv, from `make trim` on the extracted top (its first line names the run):
at commit 064ea35 (the trim sub-array's rows at Mn.e), code 4 at every corner; gain before trim 2.50654, 2.50532
and 2.50818, after trim 2.50654, 2.50516 and 2.50792 at 5 pF and 2.50600, 2.50458 and 2.50708 at 0 pF, at tt,
slow_hot and fast_cold (before trim, the same code: 2.50657, 2.50519 and 2.50794 at commit 33c655f, the rows at
Mn.b; 2.50926, 2.50765 and 2.51041 at commit 84e1b1c, before the mend). After signoff, `make signoff-integrator` compares it with the codes of signoff's own lf runs and fails on a difference (IR7); report.json
holds no bench figure that no row names, so the comparison reads the lf runs' folders (spec/lf/CORNER).

## Figures on the extracted top

docs/integrator_runs.md, docs/psrr_runs.md, docs/pictures/sine_fft.png and docs/pictures/fit_tt.png (`make
integrator-report`, `python -m orctile.views.psrr_report` and `python -m orctile.views.fit_plot`) from the
integrator's signoff in `.ci/run` on a clean clone of commit f0ba533, the top with C_F's top-plate reset at
tgate_sum's size (docs/psrr.md) and the simulator settings of docs/simulator.md (the whole CI 23 min 4 s on 8 cores,
92.6 core-min; docs/budget.md): SIGNOFF OPEN, drc, lvs and pex clean on every cell, sc_integrator's among them, every
row met on the extracted netlists but noise_out_held (its bench is not built; signoff/pending), the rebuilt views
open (not built), all six faults caught, and the committed trim table equal to the run's codes (code 4 at every
corner and sample). Beside the same top before the mend (`.ci/run` on a clean clone of commit 202c4f6, C_F's reset at
tgate's size, the same settings) and the schematic's (the run at commit a8a51d1, below; the schematic then had
tgate-sized summing-side switches and C_C of 26 units). The first column is the top as built now, with the trim
sub-array's rows at Mn.e (docs/primitives.md): `make signoff-integrator` at commit 9bcd155,
SIGNOFF OPEN with the same two open items, drc, lvs and pex clean
on every cell, all six faults caught and the trim table equal to the run's codes; the reports named above are of
the run at f0ba533:

| row | extracted top, 9bcd155 | extracted top, f0ba533 | extracted top, 202c4f6 | schematic, a8a51d1 |
|---|---|---|---|---|
| gain_lf (corners) | 2.5052 to 2.5079 | 2.5052 to 2.5083 | 2.5077 to 2.5105 | 2.4887 to 2.4937 |
| gain_lf_mc (30 samples at tt) | 2.5019 to 2.5111 | 2.5025 to 2.5100 | 2.5051 to 2.5125 | 2.4827 to 2.5192 |
| pole_3db (corners) | 24.889 to 24.892 kHz | 24.887 to 24.891 kHz | 24.890 to 24.891 kHz | 24.881 to 25.07 kHz |
| pole_3db_mc | 24.855 to 24.922 kHz | 24.849 to 24.913 kHz | 24.850 to 24.911 kHz | 24.816 to 25.201 kHz |
| sfdr_5k | 72.7, 76.7 and 71.7 dB (tt, slow_hot, fast_cold) | 72.5, 76.5 and 71.5 dB (tt, slow_hot, fast_cold) | 65.6, 70.0 and 64.1 dB | 64.1, 67.0 and 59.6 dB (missed at fast_cold) |
| psrr_lf_held, psrr_lf | 67.2, 58.3 and 55.2 dB (VOUT at the end of phi-bar, ideal VIN and VREF sources) | 67.8, 58.7 and 54.8 dB (VOUT at the end of phi-bar, ideal VIN and VREF sources; VOUT held through phi fails 49 dB) | 47.4, 44.2 and 54.0 dB (the bench's first runs, docs/psrr.md) | not built |
| fit_f3db (tt) | 24.976 kHz | 24.976 kHz | 24.976 kHz | 24.99 kHz |
| supply_current | 155.0 to 159.1 uA | 155.0 to 159.1 uA | 155.0 to 159.0 uA | 153.8 to 157.9 uA |
| phase_margin, pm_hold (loop bench with the top's wiring) | 72.55 and 65.26 deg at worst | 72.59 and 65.26 deg at worst | 72.59 and 65.26 deg | 73.14 and 65.88 deg |
| output offset (offset_5p_mv, offset_0p_mv) | 7.9 to 16.6 and 9.1 to 19.0 mV | 7.1 to 15.4 and 8.2 to 17.8 mV | 24.4 to 42.4 and 25.5 to 44.6 mV | 23 to 103 mV |

The mend took the channel charge of C_F's top-plate reset off the summing node's budget: besides the supply
rejection, the output offset fell to a third and the second harmonic by 6.5 to 7.5 dB (the spur is still bin 2).
The two earlier extracted runs (202c4f6 and `make signoff-integrator` at commit 5fa765f, before the settings study)
differ by the simulator settings and, in the lf bench, by its levels of four periods (docs/simulator.md): gain
within 0.05 %, f3db within 0.08 %, sfdr_5k within 0.52 dB (the old setting's slow_hot figure was the one the study
found 0.56 dB off its reference).

The quarter-size summing-side switches (tgate_sum) were a helper's study on the schematic (outside the repository:
sfdr_5k 71.6, 75.5 and 72.9 dB at fast_cold, tt and slow_hot, lf rows met); on the extracted top at f0ba533 the
second harmonic still sets the spur (bin 2), with 11.5 dB of margin at fast_cold. The faults of the run at f0ba533:
shorted_switch caught by lvs, cut_metal_spacing by drc (Metal1 spaces in the switch groups), dropped_switch_ring by
the layout check, cs_one_unit_short by gain_lf (2.3533 to 2.3571, the layout and the schematic patched together,
LVS-clean), cf_reset_full_size by psrr_lf_held (44.18 dB at slow_hot and 47.47 at tt, 54.03 at fast_cold; patched
likewise; docs/psrr.md) and miller_removed by phase_margin (-2.35 to +2.71 deg).

The run on the schematic at commit a8a51d1 (17 min 34 s on 8 cores, 82.3 core-min) had SIGNOFF FAIL for two
faults of the project, both mended then: the fit bench's own guard stopped its run after 600 s while other runs
shared the machine (the guard is signoff's 30 min since), and sfdr_5k's item on the schematic had no pending row.

## Supply

The supply bench (orctile.measure.supply, benches/supply.sp on the merged top): -(mean i(VDD) + mean i(Vbias)) over 20 periods after 20, at 3.3 V, IBIAS from its own source
(DR8); tests/test_supply.py reads 110 and 60 uA on resistors of 33 and 66 kOhm with the 10 uA bias. The figures at
each corner are in docs/integrator_runs.md (the op-amp alone draws 150 to 159 uA with its bias, docs/opamp.md).

## Sizing and prediction

docs/sizing.md: C_P on the drawn top (orctile.measure.cp_top, 384.4, 382.2 and 385.8 fF at tt, slow_hot and
fast_cold; `make cp` at commit 064ea35; 385.6, 383.4 and 386.9 fF at commit 4262699 with the trim sub-array's rows at
Mn.b; 392.8, 391.0 and 393.9 fF before C_F's top-plate reset took tgate_sum's size), so C_C = 10 + 11 + 4 = 25 units (section Layout); the finite-K prediction of H(1) and the pole from the op-amp's
DC gain on its extracted layout (`make dc-gain`), beside the lf bench's figures before trim (the trim table) with an
error budget: the extracted capacitor ratios put H(1) 0.21 to 0.32 % above the drawn 2.5, and the schematic's gain
before trim lies 0.19 to 0.38 % under the drawn prediction (switch charge and the rest, not separated further).

## Crossings

docs/crossings_lf.md (`make crossings-lf`): the lf bench once at each crossing of the specification's ranges beyond
its three corners (ss at -40 C and 3.0 V, ff at 125 C and 3.0 V, ss with bcs passives, ff with wcs passives), on the
extracted top since commit 532f7bc: gain 2.507 to 2.5105, f3db 24.878 to 24.894 kHz, code 4 at each, all met.
