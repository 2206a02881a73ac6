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

## Capacitor array (cap_array)

The integrator's capacitors in one cell, drawn by `orctile.primitives.cap_array` with the counts of
`orctile.design.sizing` (docs/sizing.md): a main array of 100 fF units (8.11 um cap_cmim) with groups CS (C_S's 9
whole units), CF 4, CI 11 and CC 23 (C_C, from an estimated C_P: signoff/pending), and a trim sub-array of 12.5 fF
sub-units (2.835 um) with groups CSF 4 (C_S's fixed sub-units), CT0 1, CT1 2 and CT2 4 (TRIM[0..2]). Each array has
its own complete dummy ring; the free cell of the main array is a dummy too. Ports: `<group>_TOP` (TopMetal1 plate,
the high-impedance side), `<group>_BOT` (Metal5 plate, the driven side) and DUM, the dummies' fixed node.

![cap_array layout](pictures/cap_array.png)

*cap_array in the kit's layer colours, made by `make pictures` (orctile.views.picture). Left: the main array; right:
the trim sub-array. Top-plate buses above each array, bottom-plate buses and DUM below; DUM joins the two.*

Placement at commit 0163893 (the table's first row is the array's top row), computed by `common_centroid`: cells are paired by point
symmetry about the centre, odd units take the centre or share the pairs nearest it, and the other pairs are dealt
ring by ring in proportion to the counts. `choose_grid` picks the grid with the fewest cells once the ring is
added that keeps every centroid within a quarter pitch (the check's bound is half a pitch).

| array | inner grid | largest centroid offset, pitches |
|---|---|---|
| main | 8 rows x 6 columns | CS 0.056, CI 0.045, CC 0.022, CF 0 |
| trim | 5 rows x 3 columns | 0 for every group |

Main array, with its ring:

|  |  |  |  |  |  |  |  |
|---|---|---|---|---|---|---|---|
| DUM | DUM | DUM | DUM | DUM | DUM | DUM | DUM |
| DUM | CC | CS | CF | CI | CC | CI | DUM |
| DUM | CC | CC | CS | CC | CI | CC | DUM |
| DUM | CS | CF | CS | CI | CC | CC | DUM |
| DUM | CC | CC | CC | CS | CC | CI | DUM |
| DUM | CI | CC | CI | DUM | CC | CC | DUM |
| DUM | CC | CC | CI | CS | CF | CS | DUM |
| DUM | CC | CI | CC | CS | CC | CC | DUM |
| DUM | CI | CC | CI | CF | CS | CC | DUM |
| DUM | DUM | DUM | DUM | DUM | DUM | DUM | DUM |

Trim sub-array, with its ring:

|  |  |  |  |  |
|---|---|---|---|---|
| DUM | DUM | DUM | DUM | DUM |
| DUM | DUM | CSF | CT2 | DUM |
| DUM | CT1 | CT2 | DUM | DUM |
| DUM | CSF | CT0 | CSF | DUM |
| DUM | DUM | CT2 | CT1 | DUM |
| DUM | CT2 | CSF | DUM | DUM |
| DUM | DUM | DUM | DUM | DUM |

Wiring: each unit's top plate leaves the MIM in a TopMetal1 tab and comes down (TopVia1, Metal5, Via4) to a Metal4
stub in the channel on its left; its bottom plate comes down through Via4 in its right margin to a stub in the
channel on its right. In every channel the tracks are, left to right, the bottom-plate nets of the unit on the left,
DUM, and the top-plate nets of the unit on the right; top-plate trunks rise to buses above the array and bottom-plate
trunks fall to buses below. So no wire lies over or under another unit's plate, and no top-plate wire runs beside or
crosses a bottom-plate wire: the extraction's couplings between groups are top to top (all top plates stay near
VREF in the integrator) or bottom to bottom (all driven). A first version with all trunks in one channel and all
buses below (before commit c6c53f8, not committed) read 120 fF between CC_TOP and CI_TOP in its extraction and had
top-to-bottom crossings; the present one has none of the latter (`signoff extract signoff/primitives.toml
cap_array`, read at commit c6c53f8; the layout has not changed since).

Figures from `signoff run signoff/primitives.toml -v` at commit 0163893 (drc, lvs and pex pass; area 18291 um2,
wiring 1275 fF). The caparray bench (`python -m orctile.measure.caparray`, run by signoff at each corner) drives
each group's bottom plate with 1 V AC at 1 MHz and reads the top plate's current, so each figure is the group's
top-to-bottom capacitance with the extracted wiring, and coupling to other nets is left out.

| figure | tt | slow_hot | fast_cold | row |
|---|---|---|---|---|
| C_S at code 4 (CS + CSF + CT2), fF | 1011.55 | 1110.40 | 912.91 | |
| C_F, fF | 403.45 | 443.08 | 363.91 | |
| C_I, fF | 1109.83 | 1218.81 | 1001.08 | |
| C_S/C_F error against 10/4, % | +0.289 | +0.243 | +0.345 | -0.5..+0.5 |
| C_I/C_S error against 11/10, % | -0.258 | -0.215 | -0.310 | -0.5..+0.5 |
| smallest trim step, % of C_S(4) | 1.275 | 1.271 | 1.281 | at least 0.95 |
| largest trim step, % of C_S(4) | 1.287 | 1.281 | 1.294 | at most 1.55 |
| trim monotonic | 1 | 1 | 1 | 1 |

Where the ratio error comes from: every unit carries a little top-to-bottom wiring of its own (its TopMetal1 tab
over its Metal5 margin, about 0.9 to 1.1 fF a unit in the extraction), which scales with the count and leaves the
ratios alone; but a sub-unit carries about 0.4 fF on 12.5 fF, 3 % against 1 % for a unit, because the tab does not
shrink with the plate. The 8 sub-units in C_S(4) carry about 3.3 fF of it against 0.95 fF for the one unit they stand
for, 0.23 % of C_S, which is most of
the C_S/C_F and C_I/C_S errors and of the trim step's 1.27 to 1.29 % against 1.25 %. The error grows at fast_cold,
where the MIM is 10 % smaller (cap_bcs) and the wiring is not. The trim corrects the gain error it makes; the rows
hold with a third of their width to spare at the worst corner.
