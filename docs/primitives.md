# Primitives: cells, sizes and signed-off figures

Figures in the first sections come from `signoff run signoff/primitives.toml -v` at commit 6d25d71 (drc, lvs and
pex of every cell; spec rows on the extracted netlists at tt 3.3 V 27 C, slow_hot ss 3.0 V 125 C, fast_cold ff
3.6 V -40 C); the verdict of that run was SIGNOFF OPEN, its failing rows those of primitives not built then. The
capacitor array and the matched devices name their own runs below. At commit 124a5cf the run ends in SIGNOFF PASS: every cell passes drc, lvs and pex, every row is met
at every corner and sample, and the planted dropped-guard-ring fault is caught by the layout check.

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

## Trim switch (trim_switch)

A trim bit's static SPDT switch (architecture section 5.3): `TrimSwitch()` draws an HV NMOS from COM to ON (gate G,
bulk VSS) and an HV PMOS from COM to OFF (gate G, bulk VDD), so G = VDD joins COM to ON (V2) and G = 0 joins it to
OFF (VREF), with no inverter. Both devices are the kit's smallest with a contact in their one finger, read from the
kit at run time: W = max(the PCell limit minW, Cnt.a + 2 Cnt.c) = 0.30 um for both, L = the kit's minimum, 0.45 um
(NMOS) and 0.40 um (PMOS), the tgate's lengths. Each is a one-finger row of orctile.devices.mos_row in its ring (NMOS
in a ptap ring at the left, PMOS in an ntap ring NW.b1 to its right, as the guard_ring primitive places them); COM
and G join straight across on Metal2. Ports COM, ON, OFF and G are labelled on Metal2, VDD and VSS on the rings'
Metal1.

From `signoff run signoff/primitives.toml -v` at commit 3bbeb88 with uncommitted changes (this cell, its bench and
its rows, not yet committed): SIGNOFF PASS; trim_switch passes drc, lvs (2 devices and 6 ports match) and pex;
area 38.93 um2, wiring 3.26 fF (no wire resistance: `parasitics` is the default "c", so the DC figures below equal
the generated netlist's). The bench (benches/trim_switch_ron.sp) holds COM at VDD/2, where V2 and VREF sit, and puts
10 mV across the closed side; the open side is tied to COM.

| row | figure | bar | tt | slow_hot | fast_cold |
|---|---|---|---|---|---|
| trim_switch_ron_on | on-resistance COM-ON (NMOS, G = VDD), kOhm | at most 180 | 12.23 | 23.71 | 7.04 |
| trim_switch_ron_off | on-resistance COM-OFF (PMOS, G = 0), kOhm | at most 180 | 57.44 | 108.99 | 31.94 |

The bar: the largest trim group (CT2, 4 sub-units of 12.5 fF, 50 fF) must settle to 2^-16 of its step (11.1 time
constants) within a tenth of the 1 us phase, the rest of the phase being the op-amp's: R x 50 fF <= 100 ns / 11.1 =
9 ns, R <= 180 kOhm. The worst side, the PMOS at slow_hot, gives 5.4 ns, about 180 time constants in the phase. A bar of
20 kOhm (1 ns) would need wider devices than the minimum size that architecture section 5.3 asks: the minimum NMOS
reads 23.7 kOhm at slow_hot and the minimum PMOS 57.4 kOhm already at tt. tests/test_trim_switch.py runs the generated netlist in ngspice
at tt (COM on 50 fF follows ON with G = VDD and OFF with G = 0, with ON above OFF and below it), the project's layout
check on the rings, and the labels.

## Device windows

Each device bench reads the drain current at |Vgs| = |Vds| = VDD/2 with the bulk at the source. The window of
each corner is +-20 % round the kit model's value for the drawn size at that corner, measured by the run named
above. It fails when a cell draws the wrong width, length, finger count or device kind (a thin-oxide device, a
device outside its well) in a way that moves the current by a fifth; LVS catches most of these first.

## Capacitor array (cap_array)

The integrator's capacitors in one cell, drawn by `orctile.primitives.cap_array` with the counts of
`orctile.design.sizing` (docs/sizing.md): a main array of 100 fF units (8.11 um cap_cmim) with groups CS (C_S's 9
whole units), CF 4, CI 11 and CC 26 (C_C, from the C_P that the cp bench measured: docs/sizing.md), and a trim
sub-array of 12.5 fF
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
cap_array`, read at commit c6c53f8 and not read since).

Rows are as far apart as the largest of three spaces: the Metal5 plates' (Mn.b, Mn.e or Mn.f by the plates' width and
the run over which they face each other, `metal_space`), TM1.b between TopMetal1 plates and pads, and MIM.b between
MIMs. TopMetal1 sets the main array's rows (9.62 um high, 0.31 um between plates); the sub-units' 4.035 um plates face
each other over their whole width, so Mn.e sets the trim sub-array's rows (4.275 um, 0.24 um between plates).
tests/test_cap_array.py holds the drawn plates to this.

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

The figures above and the picture are of the array with CC 23 (an estimated C_P). With CC 26, `signoff run
signoff/primitives.toml` at commit 47465a1 with uncommitted changes ended in SIGNOFF PASS: area 20004 um2, wiring
1284 fF; C_S/C_F error +0.219 to +0.316 %, C_I/C_S error -0.179 to -0.266 %, trim steps 1.271 to 1.294 % of C_S(4),
monotonic at each corner. The array as built now, with CC 25 and the trim sub-array's rows at Mn.e: `make
signoff-primitives` at commit 9bcd155 ended in SIGNOFF PASS: area 17896 um2, wiring 1215 fF; C_S/C_F error
+0.222 to +0.318 %, C_I/C_S error -0.144 to -0.223 %, trim steps 1.271 to 1.294 % of C_S(4), monotonic at each corner.

## Matched devices

The op-amp's PMOS input pair and its bias mirror (architecture section 5.4), each measured by a deck on the extracted
netlist, and each given a mismatch row over 30 samples whose bar is argued from Pelgrom's law with the kit's own
mismatch parameters.

| cell | drawn | bench |
|---|---|---|
| diff_pair | `DiffPair("pmos", 5.0, 1.0, 3, 1, True)`: the op-amp's pair (docs/opamp.md), 30/1 um a side, 6 fingers of 5 um, common centroid, dummies at the row ends, ntap ring | `benches/diff_pair_offset.sp` |
| current_mirror | `CurrentMirror("nmos", 2.0, 2.0, (1, 2, 4), 1, True)`: IN 2, OUT1 4, OUT2 8 fingers of 2/2 um, common centroid, dummies at the row ends | `benches/mirror_ratio.sp` |

**diff_pair_offset.** An ideal 20 uA tail from VDD into S (10 uA a side, the op-amp's plan), B at VDD, both drains
held at 1.0 V through 0 V sense sources, gates at VDD/2 (VREF) +- vid/2. One DC sweep of vid over +-25 mV in 0.05 mV
steps; vos_mv is V(G1) - V(G2) where I(D1) = I(D2) (a meas); outside the sweep the meas fails and the run is void.
The tail keeps 0.52 V (slow_hot), 0.60 V (tt) and 0.73 V (fast_cold) across it (an op point of the deck on the
schematic netlist under each corner's HV MOS models, run with ngspice alone). The deck also prints gm_id_per_v,
one side's gm/I_D at balance from the slope of I(D1) - I(D2) over vos +- 1 mV.

**mirror_ratio.** 10 uA into the diode IN from an ideal source (IBIAS); E sources copy V(IN) onto OUT1 and OUT2
through 0 V sense sources, so all drains sit at one voltage. err_outk_pct = I_OUTk / (N_k I_IN) - 1 in % with
N = 2 and 4; err_pct is the larger magnitude; gm_id_per_v is the diode's (dI/I)/dV(IN) for 10 to 10.1 uA.

### Pelgrom prediction from the kit's mismatch model

The kit's ngspice HV MOS mismatch models (the `mos_*_mismatch` sections of its HV MOS corner library, which signoff
loads for rows with samples) give each instance `delvto = agauss(0, A/sqrt(m W L))` and
`factuo = agauss(1, B/sqrt(m W L))` with W and L in um and sigma 1, and draw W and L with an absolute sigma of 3 nm
each: HV PMOS A = 4.5 mV um, B = 0.4 % um; HV NMOS A = 7 mV um, B = 0.5 % um. These are one device's sigmas, so a
pair's A_VT (the sigma of the difference) is sqrt(2) times A. The extracted netlists hold one instance per finger
(w = 5 um or 2 um, ng 1), so VT and factuo average to the Pelgrom value of the whole device, while the 3 nm of W and
L, which do not scale with area, average over the fingers only: 3 nm / L / sqrt(fingers).

| term | diff_pair (30/1 um a side, 6 fingers) | current_mirror OUT2 against IN (32 and 8 um2; 8 and 2 fingers of 2/2 um) |
|---|---|---|
| sigma(dVT) | sqrt(2) x 4.5 / sqrt(30) = 1.162 mV | 7 x sqrt(1/8 + 1/32) = 2.767 mV |
| sigma(d beta/beta), factuo | sqrt(2) x 0.4 / sqrt(30) = 0.103 % | 0.5 x sqrt(1/8 + 1/32) = 0.198 % |
| sigma(d beta/beta), dL | sqrt(2) x 0.3 % / sqrt(6) = 0.173 % | 0.15 % x sqrt(1/2 + 1/8) = 0.119 % |
| sigma(d beta/beta), dW | sqrt(2) x 0.06 % / sqrt(6) = 0.035 % | 0.15 % x sqrt(1/2 + 1/8) = 0.119 % |
| gm/Id at 10 uA, tt (printed by the deck) | 11.21 /V | 6.02 /V |
| combined | sigma(Vos) = sqrt(dVT^2 + (d beta/beta / (gm/Id))^2) = sqrt(1.162^2 + 0.182^2) = 1.176 mV | sigma(err) = sqrt((gm/Id dVT)^2 + (d beta/beta)^2) = sqrt(1.666^2 + 0.259^2) = 1.686 % |
| prediction of the row's statistic | 3 sigma = 3.53 mV | sigma = 1.69 % |

**Bars.** A sigma estimated from n = 30 samples has a relative standard error of 1/sqrt(2 (n - 1)) = 13 %, and the
estimate of 3 sigma the same 13 %. signoff's `3sigma` statistic is taken about the mean and judges two values,
mean - 3 s and mean + 3 s, so the signed offset row has both a min and a max, and its figure also carries the sample
mean (standard error sigma/sqrt(30) = 0.21 mV). diff_pair_offset: +-4.7 mV = 3.53 mV x (1 + 2 x 0.13) + 0.2 mV for
the mean, rounded up; for samples drawn from the predicted sigma, |mean| + 3 s lies under 4.64 mV in 97.5 % of sets
of 30 (a numpy draw of 200000 sets, seed 1). (The pair was first drawn 24/1 um a side, 8 fingers of 3 um, with a
bar of +-5.2 mV by the same reasoning; it follows the op-amp's design since commit 4ae193b.) mirror_ratio_mc: 2.2 % = 1.686 % x (1 + 2 x 0.13) = 2.13 %, rounded up (97.5 %
of sets of 30 give s under 2.12 %). A row over its bar says the cell matches worse than the kit's Pelgrom figures allow
at two standard errors. The systematic rows: diff_pair_offset_sys at most 0.1 mV (1/13 of the random sigma, adding
under 0.3 % to it; what a 10 Ohm source-side or a 0.1 % width imbalance at 10 uA gives); mirror_ratio at most 1 %
(the bar the table had; one finger of eight missing from OUT2 reads -12.5 %). Both read the layout's asymmetry as
the extraction sees it. diff_pair and current_mirror are extracted with wire resistance (`parasitics = "rc"` in
signoff/primitives.toml), so these rows see the straps' resistance; with capacitance only they read a numerical
zero at DC (about 1e-9, the first run of this section, at commit befdc20).

### Figures

The mirror's rows from `signoff run signoff/primitives.toml -v` at commit 124a5cf (`parasitics = "rc"` for diff_pair
and current_mirror, no `as_printed` on these benches), its mean and s over the 30 samples' run logs of the first run,
at commit befdc20 (capacitance only), whose random figures differ from the rc run's by under 0.5 %. The pair's rows
and gm/Id from the same command at commit d05afa7 (the docs edited after it), the pair drawn 30/1 um a side (mean and s over its 30 samples'
run logs). Both runs: SIGNOFF PASS, every row met.

| row | bar | figure | tt | slow_hot | fast_cold | prediction |
|---|---|---|---|---|---|---|
| diff_pair_offset | -4.7..+4.7 mV | mean +- 3 s of vos_mv, 30 samples, tt | -3.687 / +3.138 (mean -0.274, s 1.138, 3 s 3.413) | | | 3 sigma 3.53 |
| diff_pair_offset_sys | at most 0.1 mV | \|vos\| with no mismatch | 0.0201 | 0.0207 | 0.0196 | 0 |
| mirror_ratio | at most 1 % | largest \|error\| of OUT1, OUT2 | 0.044 | 0.036 | 0.051 | 0 |
| mirror_ratio_mc | at most 2.2 % | s of err_out2_pct, 30 samples, tt | 1.161 (first run: 1.160, mean +0.144) | | | 1.686 |
| (no row) | | gm_id_per_v of the pair / of the mirror's diode | 11.21 / 6.02 | 9.07 / 4.80 | 13.16 / 7.04 | |

The pair's 3 s is 3 % under the prediction (a quarter of a standard error). The mirror's s of 1.16 % is 31 % under it, 2.4
standard errors; with 300 samples (`signoff sim signoff/primitives.toml mirror_ratio --corner tt --samples 300`, same
commit and tree) it reads 1.566 % (-7 %, 1.8 standard errors of 4.1 %), and the pair as first drawn (24/1 um) 1.271 mV (-3 %)
by the same command for diff_pair_offset. Over those 300 runs the covariance of err_out1_pct and err_out2_pct (the reference IN is
common to both) splits the current error into IN 1.43 %, OUT1 1.20 % and OUT2 0.65 %, against 1.49, 1.05 and 0.74 %
from the model at gm/Id 6.02 /V: the area scaling holds within the sampling error, and the 30-sample set of OUT2 is a
low draw. The OUT1 error (16 um2 against 8) reads s 1.75 % over the 30 samples against 1.85 % predicted; it has no
row of its own.

### Cross-checks (tests/test_matched_benches.py)

pytest runs each deck with ngspice (one thread) on the generated schematic netlists under the kit's typical HV MOS
models, in under 3 s:
- a copy of diff_pair with a source in series with one side's gates: +2 mV on side 1 reads vos -2.000 mV,
  +2 mV on side 2 reads +2.000, -3 mV on side 1 reads +3.000 (hand calculation: equal currents need equal gates);
  0.101 and 0.099 mV read either side of the 0.1 mV bar; 40 mV (outside the sweep) and a netlist without the cell
  print no number;
- side 1 made 4 % wider reads +3.655 mV against ln(1.04)/(gm/Id) = 3.787 mV from the unchanged pair's printed gm/Id
  (second simulation of the beta term; the test allows 10 %);
- current_mirror of plain devices of known size: OUT1 and OUT2 of m = 1 and 5, 3 and 7, 2 and 2 devices against one
  in IN read -50/+25, +50/+75 and 0/-50 % with the worst picked in each order; OUT1 4 um in two fingers and OUT2 one
  8 um finger against one 2 um finger read 0.000 % and +0.050 %; 0.404 and 0.396 uA beside OUT2 read 1.01 and 0.99 %;
- OUT2's gates 1 mV above V(IN) read +0.597 % against gm/Id x 1 mV = 0.602 % from the unchanged mirror (second
  simulation of the factor in the prediction); the generated netlist reads no error with N = 2, 4 taken from the
  generator's ratios.

## Router and ota_stage1

`orctile.route.router` routes on a grid of one pitch over Metal2 (horizontal), Metal3 (vertical) and Metal4
(horizontal), Metal1 for pin access: pitch 0.62 um, a 0.38 um square landing (one cut, the minimum area Mn.d) plus
Mn.e (0.24 um, the space of lines wider than Mn.e_w / 2 over a run; M2.e fired on the first ota_stage1 at Mn.b
spacing, commit 492dec2). Pins are the labelled metal shapes of placed cells; access points reach them through a
short connector (a wire, or a via inside the pin with the kit's enclosures). Each net's metal is closed by half the
minimum space before it is drawn, which fills the notches that pads, wires and pins leave (M2.b fired on the first
synthetic case). Costs: 1 per um on a layer's direction, 4 the wrong way, 3 um a via; A* weighted 1.5. Rip-up: at
most 3 passes, the failed nets first; a net left unrouted raises RouteError and nothing is drawn. Via stacks
(`orctile.route.via_stack`) join any two metals from Metal1 to TopMetal1, sized from a current where one is given at
the kit's DCCURRENTDENSITY of the via layer (technology LEF), read per square micron of cut.

`ota_stage1` is opamp_miller's first stage (docs/opamp.md): the PMOS mirror M10:M5 (1:2, 8/0.5 um fingers), the pair
M1/M2 (diff_pair of 30/1 um a side, its ring and bulk on TAIL), the NMOS load mirror M3/M4 (5.5/2 um fingers) and the
NMOS bias mirror M8/M9 (5/2 um fingers), each in its ring, placed in a column by code and routed; its LVS reference
is the hand-written cells/ota_stage1.spice. From `signoff run signoff/primitives.toml -v` at commit c6cac8c: drc, lvs
(8 devices, 6 ports) and pex pass (area 1750 um2, wiring 95 fF); `make layout-check` passes on it (rings round all
34 gates, the pair's sides 0.333 finger pitch from its centre).

| row | bar | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| ota_stage1_gain: gain at 1 Hz into 1 pF, OUT1 at VREF, dB | at least 40 | 46.61 | 45.68 | 47.25 |
| ota_stage1_ugf: unity-gain frequency into 1 pF, MHz | at least 10 | 17.86 | 14.00 | 21.77 |

Hand calculation of the unity-gain frequency at tt: gm1 / (2 pi C) with gm/Id 11.21 /V (the pair's bench, same
model and current) and 10 uA a side: 112 uS / (2 pi 1 pF) = 17.84 MHz against 17.86 MHz simulated. The bars come from
the op-amp's needs (signoff/primitives.toml comments).

Route report of ota_stage1 (`python -c` on `OtaStage1().cell(...)`, then `router.report()`, at commit c6cac8c; one
pass; the nets of one pin are ports reached from outside):

| net | length_um | vias | layers |
|---|---|---|---|
| D1 | 8.92 | Via2 2 | Metal3 |
| OUT1 | 15.87 | Via2 2 | Metal3 |
| PB | 57.87 | Via2 2, Via3 2 | Metal3, Metal4 |
| TAIL | 17.64 | Via1 1, Via2 3 | Metal2, Metal3 |
| VDD | 1.09 | Via1 1, Via2 1 | Metal2, Metal3 |
| VSS | 25.70 | Via1 2, Via2 4 | Metal2, Metal3 |
| total | 127.09 | 20 | |

Speed and a synthetic case: `python benches/route/synthetic.py` (30 nets of 2 to 4 Metal2 pins and 40 blockages over
300 um x 300 um, seed 1) routes 88 pins in one pass in 2.2 s (9243 um, 103 vias; docs/budget.md), and its GDS passes
signoff's drc (`signoff run` on a one-cell configuration of build/route/route_synthetic.gds, at commit c6cac8c).
Seeds 2, 3 and 4 route in one pass each in 2.1 to 2.5 s (before the Mn.e change, commit 3d4fa96).
