# Review table

Each finding of the plan's design review (design review of the Orctile plan, findings DR1 to DR12) and each case
of the second review, with the test, bench or run that covers it by name, or "open" where its part is not built
yet. Open parts stand in signoff/pending.

## Design review

| id | finding | covered by | state |
|---|---|---|---|
| DR1 | trim steps need sub-units of C_u/8 | tests/test_sizing.py: test_cs_units_of_trim_codes (9.5 and 10.375 units at codes 0 and 7), test_every_trim_step_is_1_25_percent_of_nominal, test_trim_code_outside_0_to_7_raises; docs/sizing.md trim table; tests/test_cap_array.py: test_integrator_counts_come_from_sizing (trim sub-array of 12.5 fF sub-units, groups 4, 1, 2, 4, its own complete dummy ring), test_dummy_ring_is_complete_for_odd_and_even_sizes, test_every_group_centroid_within_half_a_pitch; signoff/primitives.toml rows cap_array_trim_step_min, cap_array_trim_step_max, cap_array_trim_monotonic on the extracted cap_array at every corner (1.271 to 1.294 % a step, monotonic; `signoff run signoff/primitives.toml` at commit 0163893, docs/primitives.md) | sizing, the trim sub-array and its extracted steps covered; the layout check of the trim sub-array (make layout-check, not built yet) and the C_S fault (sc_integrator not built) are open |
| DR2 | rows with samples are judged at tt only | signoff/primitives.toml: every row without samples runs at tt, slow_hot and fast_cold (the report lists all three, docs/primitives.md) | open for the integrator (signoff/integrator.toml not written) |
| DR3 | loop bench has no DC operating point | benches/loop.sp: bench-only 100 MOhm resistors from the output to the summing node and from INP to VREF; orctile.measure.loop fails a case whose vout_op lies outside VREF +-0.1 V (tests/test_loop.py); tests/test_opamp_loop.py: test_loop_without_its_dc_path_fails (the real bench with that resistor moved to VDD rails and fails); `signoff run signoff/integrator.toml` at commit 492dec2 with uncommitted changes (docs/opamp.md names the run): vout_op within the window at every corner and sample (worst -25.4 mV at slow_hot, switch leakage through the 100 MOhm); the top's wiring on SUM, INP and VOUT as bench capacitors in benches/loop.sp from a named `signoff extract` run (benches/wiring.spice, `make wiring`; orctile.measure.wiring, tests/test_wiring.py with a hand calculation): `make signoff-integrator` at commit 5fa765f, phase_margin 72.59 and pm_hold 65.26 deg at worst over 90 samples each | covered, the top's wiring included |
| DR4 | PM reading wraps at +-180 deg | orctile.measure.loop: continuous phase from DC, first unity crossing, negative margins printed (tests/test_loop.py, incl. a three-pole loop at -20 deg); tests/test_opamp_loop.py: test_loop_without_the_miller_capacitor_reads_a_negative_margin (the schematic without CC reads pm_deg -1.8 and pm_hold_deg -4.6 deg at tt, exit 0) | covered on the extracted op-amp; the Miller fault reads -10.1 to +2.2 deg, printed (`signoff run signoff/integrator.toml -v` at commit 2020068) |
| DR5 | the C_S fault can't be planted in sizing | tests/faults/cs_one_unit_short.patch: C_S's whole units 9 to 8 in sizing's array_groups, after its assertion, and cells/sc_integrator.spice's account of C_S together, so the cell builds; [[fault]] cs_one_unit_short, build = "make layouts netlists", fails = "spec:gain_lf"; `make signoff-integrator` at commit 11230d7: caught by spec:gain_lf on the schematic, 2.3333 to 2.3372 at the three corners (the routine at code 7, trim_at_end 1), each a measured gain, none void; `make signoff-integrator` at commit 5fa765f: the patch now changes the layout too (the array's C_S group), LVS-clean, and is caught by spec:gain_lf, 2.3556 to 2.359 at the three corners | covered on the layout and the schematic together |
| DR6 | capacitor mismatch comes from the kit's mismatch libraries | orctile.views.lf_report: the spread of the lf bench's gain_untrimmed over the 30 samples at tt; `make signoff-integrator` at commit a8a51d1 (docs/integrator_runs.md): 2.4811 to 2.5032, standard deviation 0.0052, so the samples differ; codes 4 (24 samples) and 5 (6) | covered on the schematic |
| DR7 | CI budget on 2 cores | docs/budget.md (make test on 8 cores and under taskset -c 0,1) | covered for what is built; the integrator's budgets are open |
| DR8 | supply figure sign | benches/supply.sp: VDD feeds the block alone, IBIAS's 10 uA from its own source Vbias, idd_ua = -(mean i(Vdd) + mean i(Vbias)) x 1e6 over 20 periods after 20; tests/test_supply.py: 110 and 60 uA on resistors of 33 and 66 kOhm with the bias, neither lost nor counted twice; the row supply_current on the schematic (docs/integrator_runs.md); `make signoff-integrator` at commit 5fa765f: supply_current 154.9 to 159.0 uA on the extracted top | covered on the extracted top |
| DR9 | SFDR band included DC | orctile.measure.fft: SFDR over bins 1..N/2, DC and the tone left out; tests/test_fft.py: test_tone_with_dc_and_a_third_harmonic_at_70_db (70.0 dB with a 1.65 V offset, and a 5 V offset still not taken for the spur), spurs at 59.9 and 60.1 dB, the Nyquist bin counted, the FFT against a direct DFT; the sine bench at each corner (docs/integrator_runs.md); `make signoff-integrator` at commit 5fa765f: sfdr_5k 65.6, 70.5 and 63.9 dB at tt, slow_hot and fast_cold on the extracted top (the summing-side switches at tgate_sum's size) | covered; sfdr_5k met at every corner on the extracted top |
| DR10 | noise plan missed kT/C and repeatability | noise bench static-case match and report; orctile.measure.noise sizes the kT/C sources from .noise integrated (tests/test_noise.py, docs/noise.md) | open: the noise bench is not built |
| DR11 | the pole defined two ways | tests/test_sizing.py: test_f3db_of_chosen_units_is_24_88_khz, test_f3db_of_ideal_ratio_is_25_21_khz, test_f3db_matches_numeric_solve (scipy brentq on the magnitude), test_unit_counts_are_4_10_11; the caparray bench holds the drawn array to the same counts (C_S/C_F = 10/4 and C_I/C_S = 11/10 at code 4, each within 0.35 % at every corner, docs/primitives.md); the lf bench's f3db_khz takes the same formula (orctile.measure.lf calls the sizing's f3db_hz; tests/test_lf.py: test_f3db_of_11_15_is_the_sizing_reports, 24.8816 kHz) | covered |
| DR12 | trim search has no end-of-range behaviour | orctile.design.trim: the code from two gains is clamped to 0..7 and an end code prints trim_at_end = 1 and the gain there, exit 0; tests/test_lf.py: test_gain_curve_that_never_enters_the_window_ends_at_an_end_code (too low and too high at every code, and 7.4 against 7.6 wanted) and test_routine_ends_at_an_end_code_when_the_window_is_out_of_reach (the ngspice control block on ideal cells with C_S at 8 and 10 units: codes 7 and 0, at_end 1, the gain outside its window) | covered |

Note on DR11: the -3 dB frequency of 4/10/11 units is 24881.6 Hz (cos wT = 157/165), which the plan writes as
24.87 kHz by truncation; the sizing report and its test give 24.88 kHz, the same value rounded.

## Second review (cases found by reading the plan)

| case | what held | shortest run | state |
|---|---|---|---|
| 1: no load on VOUT | A two-pole loop that just passes 55 deg has its output pole at 1.43 times the crossover; with that pole moved down 5 or 6 times by a heavier load the crossover falls to 0.56 or 0.51 times and the phase margin to 27 or 25 deg, so the case holds for the plan. | `python benches/study/second_review.py` at commit 6d25d71, case1 lines | loop bench: benches/loop.sp runs VOUT loads 0 and 5 pF in one ngspice run (alterparam, reset) and orctile.measure.loop prints each load's margin and the worse as pm_deg and pm_hold_deg; the rows phase_margin and pm_hold judge the worse load at every corner and sample (`signoff run signoff/integrator.toml` at commit 492dec2 with uncommitted changes (docs/opamp.md names the run): worst 70.09 and 67.27 deg, both at fast_cold with 5 pF; the 5 pF case reads 10 to 15 deg under the 0 pF case, docs/opamp.md). The lf and sine benches are not built yet (signoff/pending integrator:spec:vout_load) |
| 2: fit bench reads an exact z-domain integrator as the s model | The ideal integrator (a = 11/15, unity DC gain) held for one 2 us period reads 0.7025 at -45.8 deg at 25 kHz; the z model b z/(z-a) gives 0.7054 at -36.8 deg and the s model 0.7071 at -45.0 deg: 0.011 from s against 0.11 from z, so follows_s would be true. Multiplying the z model by the hold, sinc(fT) with a T/2 delay, leaves under 1e-5 (printed as 0.00000). With the reference's one-period delay, b/(z-a), the hold moves the z model by the same 0.11. | `python benches/study/second_review.py` at commit 6d25d71, case2 lines; tests/test_hold.py: test_held_integrator_follows_z_times_hold_not_z | covered: the fit bench multiplies both z forms by hold_response before fitting and scoring (orctile.measure.fit, tests/test_fit.py, docs/fit.md); fit_f3db is met on the schematic and stays pending for the layout |

## Review of the op-amp and clock work

| id | finding | covered by | state |
|---|---|---|---|
| LR1 | phase margin judged only in the easier network | benches/loop.sp: the holding network (C_I alone across the op-amp, C_F from the summing node to VREF, C_S off) at 0 and 5 pF in the same run; own row pm_hold (loop.pm_hold_deg at least 55 deg, 30 samples at each corner) in signoff/integrator.toml; the sizing holds 60 deg on the worse phase and load (orctile.design.opamp, docs/opamp.md: 64.9 deg nominal at fast_cold, holding, 5 pF); `signoff run signoff/integrator.toml` at commit 492dec2 with uncommitted changes (docs/opamp.md names the run): pm_hold worst 67.27 deg, pm_deg worst 70.09 deg; the holding phase reads 1.8 to 2.8 deg under the integrating phase at 5 pF | covered on the extracted op-amp (`signoff run signoff/integrator.toml -v` at commit 2020068: pm_hold worst 66.5 deg, phase_margin worst 69.4 deg, fast_cold, 5 pF) |
| LR2 | the loop bench's large L resonates with C_F + C_I | benches/loop.sp closes DC with 100 MOhm resistors, no inductor; orctile.measure.loop's resonance handling (tests/test_loop.py, a resonance in band); tests/test_opamp_loop.py: test_probe_margin_within_2_deg_of_the_broken_loop (the four cases agree within 0.1 deg at tt, docs/opamp.md) | covered |
| LR3 | clock gaps taken on the true phases only | benches/clock.sp with orctile.measure.clock: each switch's on-window is its phase above 10 % VDD joined with its complement below 90 % VDD, gaps taken between windows at both edges; tests/test_clock.py: test_only_the_complements_overlap_fails_the_non_overlap (true phases 11.2 ns apart, windows overlapping by 10.8 ns: nonoverlap_ns negative, at either edge), test_window_takes_the_earlier_opening_and_later_closing_in_both_orders, gaps just past each bar, missing edges that fail, and test_tt_fixture_gaps_agree_with_ngspice_meas (ngspice's meas on an excerpt of the tt run); rows clock_nonoverlap, clock_early and clock_max_gap on the extracted clockgen at every corner (a scratch configuration with the clock blocks given for signoff/integrator.toml, at commit 4453273 with uncommitted changes; docs/clockgen.md): least gap 9.71 ns and early 6.03 ns at fast_cold, largest gap 36.76 ns at slow_hot | covered on clockgen with the bench's tgate loads; with phi-bar-prime added (four phases, the integrator's nine switch loads; row clock_early_bar) `make signoff-integrator` at commit 11230d7 reads least gap 9.50 ns, early 5.98 ns and early_bar 5.97 ns at fast_cold, largest gap 47.28 ns at slow_hot, all met; the wiring to the switches is open until the integrator's top is extracted |
| LR4 | swing gain measured with the input pair cut off | benches/opamp_ac.sp: both inputs at VREF, Vshift in series with Lfb moves the output to VREF -+1.25 V; tests/test_opamp_ac.py: one-pole amplifiers read their gain and GBW within 1 %, the output levels A0/(1 + A0)(VREF -+ 1.25 V), and the lower swing gain in both orders; own row gain_swing (at least 60 dB, 30 samples at each corner): `signoff run signoff/integrator.toml` at commit 492dec2 with uncommitted changes (docs/opamp.md names the run): worst 65.05 dB at slow_hot | covered on the extracted op-amp (`signoff run signoff/integrator.toml -v` at commit 2020068: gain_swing worst 65.13 dB at slow_hot) |
| LR5 | the Miller fault could read as a void run | benches/loop.sp sweeps to 10 GHz; orctile.measure.loop fails a loop still above unity at the sweep's end (tests/test_loop.py); tests/faults/miller_removed.patch removes CC from the layout and the schematic together ([[fault]] miller_removed, build = "make layouts", fails = "spec:phase_margin"); `signoff run signoff/integrator.toml -v` at commit 2020068 with the docs uncommitted: caught, every one of the 90 loop runs a measured margin from -10.1 to +2.2 deg (docs/opamp.md, section The Miller fault), none void | covered |

## Review of the integrator drafts

Findings IR1 to IR9 of the design review's section "Review of the integrator drafts". Only IR2's loop-bench part is
built; the others wait for the integrator's schematic, benches and layout (signoff/pending).

| id | finding | covered by | state |
|---|---|---|---|
| IR1 | C_S's switches in the wrong phase order | cells/sc_integrator.spice: VIN's switch on phi, C_S's summing-side reset on phi-prime; tests/test_lf.py: test_each_switch_is_on_its_phase (every switch's phase and complement read from the schematic) and test_switch_table_reader_catches_a_swapped_phase; the same principle carried to C_F: its summing-side switch on phi-bar-prime, which opens before its output-side switch (docs/integrator.md, docs/clockgen.md) | covered for the schematic; sfdr_5k is open (the sine bench is not built) |
| IR2 | C_F switched on one plate; the loop bench's hold network left C_F on the summing node | benches/loop.sp: in phi C_F's top plate goes to VREF through XS8 and its bottom plate through XS6, both off the summing node (XS7 and XS5 carry it across the op-amp in phi-bar); tests/test_opamp_loop.py: test_hold_network_takes_both_plates_of_c_f_to_vref and test_hold_network_with_c_f_on_the_summing_node_is_refused; tests/test_opamp.py: test_second_pole_and_feedback_against_their_formulas with the hold feedback 11/(11 + C_P); the op-amp compensated again, Rz alone, 3/gm6 (MZ 3/2 um, docs/opamp.md); `signoff run signoff/integrator.toml` at commit fc44a6d (make plots; docs/opamp.md): phase_margin worst 73.08 deg (fast_cold, sample 27), pm_hold worst 65.99 deg (fast_cold, sample 29), 90 values each; the extracted nominal runs and the four crossings (docs/crossings.md, pm_hold least 70.7 deg at ff_wcs) meet both rows | covered for the loop bench; the ideal-switch model of the switch table (a = 11/15, gain 2.5) is open (sc_integrator not built) |
| IR3 | the lf and sine benches could not meet their caps | docs/budget.md from measured runs (its section on what was tried): parallel fingers merged (orctile.measure.fingers), each bench's simulator setting from the settings study (docs/simulator.md), lf levels of four periods | open: in `.ci/run` on a clean clone of commit f0ba533 on 8 cores the lf run took 40.9 to 49.1 s against 40 s, the sine bench 525.5 to 590.4 s a corner against 5 min and the fit 557.9 s against 7 min (39.2 to 48.7 s, 8.7 to 9.9 min and 9.1 min at commit 202c4f6); listed in signoff/pending's budget comment |
| IR4 | the fit scored the reference's z form, which lags the circuit by one period | orctile.measure.fit: b z/(z - a) times the hold (sinc(fT) e^(-j pi f T), referred to the sampling instant, with the measured step delay) gives fit_f3db_khz; the reference's b/(z - a) fitted and scored beside it, and the s model; docs/fit.md states the one-period lag (18 deg at 25 kHz); tests/test_fit.py: data of each form picks that form in both orders; the held ideal integrator reads 24.89 kHz in b z/(z - a) and 41.67 kHz in the reference's form, fixed residuals 0.8796 and 0.0492 (the review's 0.879 and 0.050); the bench's own deck on the ideal cells reads 24.89 kHz | covered on the schematic (fit_f3db 24.99 kHz at tt, docs/fit.md) |
| IR5 | a sampling instant moved into phi can't read differently | orctile.design.trim samples 20 ns before each CLK rise, from the bench's own CLK source; tests/test_lf.py: test_sampling_50_ns_into_phi_bar_reads_differently (ideal cells: 50 ns into phi-bar the samples read over 5 mV off, 14 mV at the first; 5 ns before the CLK edge within 0.1 mV) | covered |
| IR6 | "the worse load" undefined for two-sided windows | orctile.measure.lf prints gain and f3db_khz of the load farther from the window's centre, read from the specification's rows; tests/test_lf.py: test_farther_from_centre_in_both_orders, test_figures_print_the_load_farther_from_the_centre_in_both_orders, test_window_centres_come_from_the_specification | covered for lf; sine is open |
| IR7 | a deck can't learn its corner | `make trim` writes tests/cases/trim_codes.csv from the lf bench at each corner; `make signoff-integrator` runs `python -m orctile.design.trim check` on signoff's own lf runs and fails on a code that differs (report.json holds no figure that no row names, so the check reads the runs' folders); tests/test_trim_table.py (a code that differs, a missing corner, garbled rows, a missing table or run) | covered: the sine bench (orctile.measure.sine) applies the table's code for $SIGNOFF_CORNER and fails on a corner the table has no row for |
| IR8 | the extracted C elements hold wiring only | benches/cp.sp on the extracted opamp_miller, cap_array, tgate and trim_switch at their bias point: C_P = the summing node's AC current less the currents through C_S's, C_F's and C_I's far plates, at 1 MHz; `make cp` (tests/cases/cp/cp.csv): 510, 504 and 513 fF at tt, slow_hot and fast_cold, so C_C = 10 + 11 + 5 = 26 units (docs/sizing.md; cap_array signed off again at 26 units, docs/primitives.md) | covered for the cells; the top's wiring is open (sc_integrator's layout not built) |
| IR9 | CI budget on 2 cores | docs/budget.md: the whole CI measured on a clean clone on 8 cores and under taskset -c 0,1 at each landing | open: at commit f0ba533, with psrr and its fault, 92.6 core-min on 8 cores (23 min 4 s) and 88.3 on 2 (49 min 29 s), against 71 with psrr (65 before it) and 100 in all; at commit 202c4f6, before psrr, 83.4 and 85.3 (45 min 59 s on 2 cores); listed in signoff/pending's budget comment |

## Review of the next phase's drafts: cost, psrr, noise, views

Findings NR1 to NR5 and m1 to m3 of the design review's last section. Only the cost finding (NR5's budget and m3's
references) is worked on so far; psrr, noise and the views are not built (signoff/pending).

| id | finding | covered by | state |
|---|---|---|---|
| NR1 | the planned psrr fault can't fail a low-frequency row | tests/faults/cf_reset_full_size.patch: C_F's top-plate reset at tgate's size again, schematic and layout together (LVS-clean), whose charge reaches SUM every period; the psrr bench read 47.4 and 44.2 dB at tt and slow_hot with it and 67.8 and 58.7 dB without (docs/psrr.md) | covered: in the integrator's signoff of `.ci/run` on a clean clone of commit f0ba533 the fault was caught by spec:psrr_lf_held (47.47, 44.18 and 54.03 dB at tt, slow_hot and fast_cold) while the design met it at 67.8, 58.7 and 54.8 dB |
| NR2 | at +-50 mV the psrr bench can't resolve its own limit | orctile.measure.psrr: each VDD level extrapolated with its load's VIN-step ratio, VOUT read with all of the simulator's digits (meas keeps seven); tests/test_psrr.py: the ideal cells' 55 dB case within 0.5 dB through the bench's deck and settings; the settings study's psrr section (docs/simulator.md): the held setting's slopes within 5.26e-4 V/V (0.5 dB at 49 dB) of the reference at every corner; the step stays 50 mV (the response is not linear at tt) | covered |
| NR3 | the noise plan lost the sampled kT/C | tests/test_noise.py: the RC in both sizings (orctile.measure.noise): the 4kTR source reads 4kTR in its PSD; .noise integrated gives kT/C within 2 %; a 4kTR source at NT = 10 RC holds 2 RC / NT of what the sampled source holds; docs/noise.md | open: the sampled-variance source holds about 0.92 of sqrt(kT/C) on its grid and 0.69 half-way, since trnoise joins its samples linearly (a listed miss in tests/test_noise.py), and the noise bench is not built |
| NR4 | the Verilog-A model can't hold state under this OpenVAF | the model bench and its test | open: the model is not built |
| NR5 | the budget left for the next phase could not hold it | docs/budget.md from measured runs; docs/simulator.md (the settings study) | open: the CI took 83.4 core-min on 8 cores before psrr (commit 202c4f6) against the 65 that would leave psrr, noise, the model bench and the sensor their 35, and 92.6 with psrr and its fault (commit f0ba533: psrr added about 9, against its 6); the integrator's spec and faults 80.1 against 55 before psrr (docs/budget.md) |
| m1 | .noise would run at a railed operating point | the noise bench's static case; benches/study/opamp_noise.py runs .noise of the extracted op-amp with the loop bench's DC path marked noisy=0 (docs/noise.md) | open: the static case is not built |
| m2 | the psrr draft moved VREF with VDD | orctile.measure.psrr holds VREF, IBIAS and CLK's levels at the corner's values and steps VDD's source alone; tests/test_psrr.py (test_the_deck_steps_vdd_alone_inside_phi_and_holds_vref_clk_and_the_bias); the second route (benches/study/psrr_offset.py, docs/psrr.md) holds VREF and VIN the same way and agrees within 10 % | covered |
| m3 | the study's references would share the candidates' solver | benches/study/settings.py: every reference run is Sparse 1.3 with Gear, reltol 2e-5 and steps of at most 5 ns (0.05 ns for the clock bench), at all three corners (orctile.design.simulator.REFERENCE); docs/simulator.md names the runs | covered |

## Kit rules that signoff's drc did not report

| rule | where | covered by | state |
|---|---|---|---|
| Mn.e: 0.24 um beside a line wider than 0.39 um over a run of more than 1.0 um | the trim sub-array's Metal5 plates, in cap_array and in sc_integrator: 4.035 um plates of adjacent rows faced each other 0.21 um apart (30 places a cell at commit 8bd8268; the issue filed on it names them integrator:drc:cap_array/M5.e, integrator:drc:sc_integrator/M5.e and primitives:drc:cap_array/M5.e) | orctile.primitives.cap_array.metal_space sets the rows' space (Mn.b, Mn.e or Mn.f); tests/test_cap_array.py: metal_space just past each width and run limit, the drawn cap_array's facing plates, and a 1 pF unit's rows at Mn.f. signoff's drc passed the 0.21 um rows: the kit's deck checks Mn.e as a separation between the layer and its part wider than 0.39 um, which reported a wide line beside a narrow one but not two wide lines when a three-case GDS went through the kit's run_drc.py (table metaln), so no signoff run stands for this rule | covered: 0.24 um between the sub-array's rows since commit 9b5884b |

## Planted faults (architecture section 7)

| fault | patch | caught by | run | state |
|---|---|---|---|---|
| dropped guard ring | tests/faults/drop_guard_ring.patch: the pair generator draws its row without the ring (a tie at each row end instead, so drc and lvs stay clean), in the diff_pair cell and in ota_stage1's pair | `make layout-check` prints "diff_pair guard_ring fail (... PMOS gates in no closed ntap ring ...)" and the same for ota_stage1, and exits non-zero | `signoff run signoff/primitives.toml` at commit 2d74126 in a clean clone (.ci/run): faults 1 of 1 caught; the patched copy's diff_pair and ota_stage1 pass drc and lvs (a one-cell configuration at commit c6cac8c) | covered on diff_pair, ota_stage1 and opamp_miller (its pair; `make layout-check` at commit 2020068 fails all three on the patched copy's generator) |
| Miller capacitor removed | tests/faults/miller_removed.patch | the loop bench: phase_margin reads -2.35 to +2.71 deg | `make signoff-integrator` at commit 5fa765f: faults, miller_removed caught | covered |
| C_S one unit short | tests/faults/cs_one_unit_short.patch | the lf bench: gain_lf 2.3556 to 2.359 against 2.45..2.55 | `make signoff-integrator` at commit 5fa765f: faults, cs_one_unit_short caught by spec:gain_lf on the extracted top | covered |
| shorted switch | tests/faults/shorted_switch.patch: XSVIN's two terminals joined by a Metal2 strip in the layout only | lvs:sc_integrator (VIN and V1 one net) | `make signoff-integrator` at commit 5fa765f: faults, shorted_switch caught | covered |
| cut metal spacing | tests/faults/cut_metal_spacing.patch: every switch group's stack 0.4 um closer | drc:sc_integrator, M1.b (8 places) | `make signoff-integrator` at commit 5fa765f: faults, cut_metal_spacing caught | covered |
| dropped switch-group ring | tests/faults/drop_switch_ring.patch: the switch_group primitive's ptap ring not drawn (a ptap strip in place of its left side) | `make layout-check`: "NMOS gates in no closed ptap ring" | `make signoff-integrator` at commit 5fa765f: faults, dropped_switch_ring caught | covered |

## Layout tools (no finding; the runs that stand for them)

| tool | covered by |
|---|---|
| orctile.route.router and via_stack | tests/test_router.py (two- and multi-pin nets, a net walled in that raises, wrong-way and via costs, the report against a hand count, enclosures against the kit's rules); signoff's drc on the synthetic 30-net case and drc, lvs and pex on ota_stage1 and clockgen (docs/primitives.md, docs/clockgen.md) |
| orctile.checks.layout_check | tests/test_layout_check.py; `make layout-check` in `make test`; the dropped-guard-ring fault |

## Listed misses

Test cases that fail and stay in (marked xfail with strict = true, so that CI says when one starts to pass), and
weaknesses found by reasoning that no test holds yet.

| case | what fails | since |
|---|---|---|
| tests/test_opamp_loop.py: test_loop_without_the_miller_capacitor_reads_a_negative_margin | with the summing-side switches at tgate_sum's size the phi-bar network without CC reads pm_deg +0.13 deg at 5 pF at tt (pm_hold_deg -7.06 deg): not the negative margin that LR5 describes; the miller_removed fault is still caught, its margins far under the 55 deg row | tgate_sum (commit e7da6de) |
| the trim's affine reading (orctile.design.trim) | the routine reads every gain against its load's offset level at code 4, so an offset that moves with the code (as the extracted top's did before the plates were kept clear of the clocks) gives a wrong code and a wrong gain, and no test plants such an offset | found on the extracted top at commit 615f589 |
| tests/test_lf.py: test_ideal_switch_table_reads_the_trim_step_of_one_sub_unit | at the lf bench's setting (KLU, trapezoidal) the ideal cells' switch steps ring and the deck reads the trim step 0.28 % low (0.031162 against 0.03125); Gear reads it within 0.01 %; on the extracted top the settings study holds the setting within its bounds (docs/simulator.md) | the lf setting (commit d1425cc) |
| tests/test_noise.py: test_the_sampled_variance_source_holds_ktc | trnoise joins its samples linearly, so the RC node holds about 0.92 of sqrt(kT/C) one RC after the source's sample instants and 0.69 half-way; the switching case must correct NA or align its sampling instants (docs/noise.md) | commit b12df6a |
| VOUT held through phi (docs/psrr.md) | psrr reads VOUT at the end of phi-bar with ideal VIN and VREF sources; held through phi, VOUT fails 49 dB at tt and slow_hot; no bench reads it | stated at commit ec5bba4 |
| the lf and sine benches' samples (orctile.design.trim, orctile.measure.sine) | `meas ... find at=` keeps its result to seven digits in the control language, 1 uV at VOUT: under 1e-5 of the lf bench's gain by a hand estimate, under its bounds, but no test holds it; the psrr bench reads its samples with all digits for this reason (docs/psrr.md) | found at commit 6a089f7 |
| wide lines beside wide lines outside cap_array (Mn.e, Mn.f) | signoff's drc does not report two wide lines closer than Mn.e (section "Kit rules that signoff's drc did not report"), and no test of the project holds any cell but cap_array to it; a probe outside the repository (the rule as written, Metal2 to Metal5, every cell of build/gds) found no such pair at commit 9bcd155: its only marks, three in sc_integrator, are a 0.9 by 0.79 um join of two Metal2 buses that faces the buses beside it 0.21 um away over 0.9 and 0.945 um, under the rule's 1.0 um run | found at commit 9b5884b |
| C_C's count at a rounding boundary | C_P on the top reads 3.94 units with C_C of 25 (3.86 now, `make cp` at commit 064ea35) and 4.47 with 26: a layout change of a few fF can move the count, and sizing does not look for the count that agrees with its own measurement; docs/sizing.md shows the one run | commit 379e31a |

