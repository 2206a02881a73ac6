# Primitives: cells, sizes and signed-off figures

Figures below come from `signoff run signoff/primitives.toml -v` at commit 6d25d71 (drc, lvs and pex of every
cell; spec rows on the extracted netlists at tt 3.3 V 27 C, slow_hot ss 3.0 V 125 C, fast_cold ff 3.6 V -40 C).
The verdict of that run was SIGNOFF OPEN: every failing item is a row of a primitive not built yet
(cap_array_ratio, diff_pair_offset, mirror_ratio), each in signoff/pending.

## Cells

| cell | generator and parameters | area_um2 | wiring_fF | drc / lvs / pex |
|---|---|---|---|---|
| nmos_hv | `Mos("nmos", 4.0, 0.45, 4)`: sg13_hv_nmos, 4 fingers of 1 um, L 0.45 um, ptap | 9.91 | 1.94 | pass |
| pmos_hv | `Mos("pmos", 8.0, 0.40, 4)`: sg13_hv_pmos, 4 fingers of 2 um, L 0.40 um, ntap in its n-well | 23.71 | 2.61 | pass |
| cmim_unit | `MimUnit.for_ff(100)`: cap_cmim 8.11 x 8.11 um, 81 Vmim cuts | 86.68 | 3.40 | pass |
| tgate | `Tgate(10, 20, 0.45, 0.40, 2.5)`: NMOS 10/0.45 (4 fingers), PMOS 20/0.40 (8 fingers) | 64.72 | 8.30 | pass |

## Spec rows

| row | figure | bar | tt | slow_hot | fast_cold |
|---|---|---|---|---|---|
| tgate_ron | largest on-resistance over input 0..VDD, kOhm | at most 1.0 | 0.368 | 0.598 | 0.234 |
| nmos_hv_id_* | drain current at Vgs = Vds = VDD/2, uA | 444..667 / 224..336 / 757..1136 | 555.5 | 280.2 | 946.9 |
| pmos_hv_id_* | drain current at \|Vgs\| = \|Vds\| = VDD/2, uA | 309..463 / 181..272 / 521..781 | 386.0 | 226.7 | 650.7 |
| cmim_unit_c | capacitance at 1 MHz, fF | 80..150 | 101.7 | 111.6 | 91.8 |

The tt value of tgate_ron comes from `signoff sim signoff/primitives.toml tgate_ron --corner tt` at the same
commit; the spec check prints the worst corner and the range.

## Transmission gate size and bar

The integrator's C_S is 10 units of 100 fF, 1 pF (docs/sizing.md). In the charge-transfer phase C_S discharges
through two switches in series, so the switch time constant is 2 R_on C_S. The bar of 1 kOhm (the project's ceiling for this
row is 2 kOhm) gives 2 ns, about 500 time constants in a 1 us phase, and a pole at 1/(2 pi 2 ns) = 80 MHz, over ten
times an op-amp loop crossover of a few MHz, so the switches add little phase to the loop. The drawn 10/0.45 um
NMOS and 20/0.40 um PMOS (the sizes the plan's design review names) reach at most 0.598 kOhm at slow_hot, 40 %
under the bar. The worst input at slow_hot is A = 2.0 V of 3.0 V, above mid-rail, where the NMOS is nearly off
and the PMOS carries the current (a copy of the deck with a `meas` of the input at the maximum, run by
`signoff sim` at the same commit; the copy is not committed). A smaller switch would inject less charge; that trade
belongs to the integrator's lf and sine benches, which are not built yet, and the bar stays.

## Device windows

Each device bench reads the drain current at |Vgs| = |Vds| = VDD/2 with the bulk at the source. The window of
each corner is +-20 % round the kit model's value for the drawn size at that corner, measured by the run named
above. It fails when a cell draws the wrong width, length, finger count or device kind (a thin-oxide device, a
device outside its well) in a way that moves the current by a fifth; LVS catches most of these first.
