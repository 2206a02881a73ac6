# Clock generator: clockgen and its logic cells

clockgen makes the integrator's four switch phases from its single 500 kHz CLK (architecture section 5.5): phi,
phi-prime (its switches open before phi's: bottom-plate sampling), phi-bar and phi-bar-prime (its switches, on the
summing node, open before phi-bar's), each with its complement for the transmission gates (NMOS gate on the phase,
PMOS gate on the complement). A switch conducts while its NMOS gate is above 10 % of VDD or its PMOS gate below 90 %
of VDD, so every gap below is taken between switch on-windows made from a phase and its complement together, not
between the true phases (design review LR3).

Ports, in this order: CLK; PHI, PHIB (phi and its complement); PHIP, PHIPB (phi-prime); PHIBAR, PHIBARB (phi-bar);
PHIBARP, PHIBARPB (phi-bar-prime); VDD, VSS. A tgate of phi takes C = PHI, CB = PHIB.

## Circuit

Generator orctile/blocks/clockgen.py; LVS reference cells/clockgen.spice (written in SPICE, not generated).

- A cross-coupled NOR pair: NP = NOR(CLKB, PHIBAR) rises once CLK is high and the phi-bar switches are off;
  NB = NOR(CLK, PHI) once CLK is low and the phi switches are off.
- Each NOR drives four long-channel inverters (the non-overlap delay) and a splitter: two buffers to a strong node S,
  the complement driver (not S) and, one small inverter later, the phase driver. The true phase is thus the last
  output to switch off, and it is the one fed back to the other NOR.
- phi-prime is split from the phi side first; two more long-channel inverters after its S make phi, so phi-prime's
  window opens and closes earlier than phi's.
- The phi-bar side mirrors it: phi-bar-prime is split first (XSQ1 to XSQX), then two more long-channel inverters
  (XDR0, XDR1, the same inv_dly_early as phi-prime's lead) and phi-bar's splitter (XSB1 to XSBX), so phi-bar-prime's
  window opens and closes earlier than phi-bar's. phi-bar, the last output of its side, is the one fed back to NP.

Why phi-bar-prime. C_F is switched on both plates (architecture section 5; design review IR2). With one phi-bar for
all the integrating switches, C_F's output-side switch (on VOUT, whose channel charge depends on the signal) and its
summing-side switch opened together at the end of phi-bar, and part of that charge reached the summing node. A
schematic run at tt read a gain of 2.44 at a 5 pF load against 2.50 at 0 pF, with 2.8 % between the + and - steps
(HD2 near -47 dB). phi-bar-prime carries the summing-side switches (C_S's top plate and C_F's top plate to the
summing node) and opens first, so the output-side switch opens on a floating plate, as phi-prime already does for
VIN's switch in phi (bottom-plate sampling, design review IR1). With it the same schematic runs read 2.4930 and
2.4934.

| role | cell | NMOS | PMOS | count |
|---|---|---|---|---|
| CLK inverter, first splitter stage, splitter middle (4 splitters) | inv_x1 | 1/0.45 um | 2/0.40 um | 9 |
| splitter buffer | inv_x2 | 2 fingers of 1/0.45 um | 2 fingers of 2/0.40 um | 4 |
| phase and complement drivers | inv_x3 | 3 fingers of 1/0.45 um | 3 fingers of 2/0.40 um | 8 |
| non-overlap delay (4 a side) | inv_dly | 0.5/4.1 um | 1/4.1 um | 8 |
| phi-prime's and phi-bar-prime's leads (2 each) | inv_dly_early | 0.5/4.7 um | 1/4.7 um | 4 |
| cross-coupled NOR | nor2_x1 | 1/0.45 um, two in parallel | 2/0.40 um, two in series | 2 |

35 gates, 74 devices, all sg13_hv_nmos and sg13_hv_pmos.

Delays. A long-channel inverter driving the next one's gate has a delay that grows about as L squared (its current
falls as 1/L, the next gate's area rises as L). The first choice, L 5 and 5.5 um, read 9.0 ns of non-overlap at
fast_cold on the schematic, but on the extracted layout 12.5 ns at fast_cold and a largest gap of 49.5 ns at slow_hot
(with the bench's first time step, trapezoidal steps of up to 1 ns, which reads short: see Time step), too near its
50 ns bar; the junctions and 258 fF of wiring are in the extraction only. Scaling L by the square root
of the wanted ratio gave 4.1 and 4.7 um. The largest gap is phi-prime's closing gap, which holds the non-overlap and
phi-prime's lead together, so both are kept only as long as the fast corner needs. With phi-bar-prime, phi-bar opens
behind phi-bar-prime, so that gap now runs from phi-prime's closing to phi-bar's opening: the non-overlap,
phi-prime's lead and phi-bar's opening lag behind phi-bar-prime. It reads 47.28 ns at slow_hot (below), under its
50 ns bar, so phi-bar-prime's lead keeps the inv_dly_early length of phi-prime's and no length was changed.

## Loads

The integrator's switches per phase, from its schematic cells/sc_integrator.spice (architecture section 5):

| phase | switches | count |
|---|---|---|
| phi | C_S's input plate to VIN; C_F's two plates to the reference (C_F holds no charge after phi: C_F (0 - 0) in the charge equation of "Switched Capacitor Integrator Design and Simulations", section "Analysis of the SC Integrator") | 3 |
| phi-prime | C_S's top plate to the reference (it opens first); the mirror switch setting the non-inverting input to the reference | 2 |
| phi-bar | C_S's input plate to the reference; C_F's output-side plate to VOUT | 2 |
| phi-bar-prime | C_S's top plate and C_F's top plate to the summing node (they open first) | 2 |
| static | the trim switches (one per trim bit, gates from TRIM[2:0]) | no clock load |

Each switch is the project's tgate cell (NMOS 10/0.45 um, PMOS 20/0.40 um). Its gate charge over a 0 to VDD step,
from a scratch ngspice run of netlists/tgate.spice (not committed) at tt, slow_hot and fast_cold, is 8 to 22 fF on C
(the NMOS gate) and 16 to 37 fF on CB (the PMOS gate) as A = B runs from VDD to 0 and from 0 to VDD; with A = B at
VREF it is 12 fF and 19 fF at tt, in the ratio of the two gate areas (4.5 and 8 um2) within 11 %. So PHI carries at
most 3 x 22 = 66 fF and PHIB 3 x 37 = 111 fF, plus wiring. The bench loads each output with its count of tgate
cells, A and B at VREF (where the integrator's switched nodes sit). With the three-phase clockgen and its earlier
count (phi 4, phi-prime 1, phi-bar 5), a copy of the bench with twice the count (scratch, `signoff sim` at every
corner) moved every figure by under 0.2 ns.

## Bench and figures

benches/clock.sp: CLK from the bench, 0 to VDD, 1 ns edges, 2 us period, three periods; supply {vdd}; outputs loaded
as above; one ngspice thread; Gear integration with steps of at most 0.5 ns. The post script orctile.measure.clock
reads the bench's clock.txt and prints, in ns: nonoverlap_ns (the least gap between the window of a phi-group
switch, phi or phi-prime, and the window of a phi-bar-group switch, phi-bar or phi-bar-prime, both edges),
nonoverlap_open_ns and nonoverlap_close_ns (that least at the phi group's opening and at its closing edge),
early_ns (phi-prime's window closing before phi's), early_bar_ns (phi-bar-prime's window closing before phi-bar's),
max_gap_ns (the largest of those gaps) and each phase's shortest on-time. It fails, printing no figure, on a missing
or garbled file (a missing phi-bar-prime column too) and on windows that do not follow the bench's CLK (a missing
edge).

On the extracted clockgen and tgate at each corner (Magic's extraction through signoff), `signoff sim
signoff/integrator.toml clock` at commit 02925e5 with uncommitted changes; every row met:

| figure | bar | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| nonoverlap_ns | at least 5 | 14.15 | 22.76 | 9.50 |
| nonoverlap_open_ns (phi-bar off, then phi-prime on) | | 14.15 | 22.76 | 9.50 |
| nonoverlap_close_ns (phi off, then phi-bar-prime on) | | 14.24 | 22.91 | 9.59 |
| early_ns | at least 3 | 8.56 | 13.24 | 5.98 |
| early_bar_ns | at least 3 | 8.60 | 13.33 | 5.97 |
| max_gap_ns (phi-prime off, then phi-bar on) | at most 50 | 29.62 | 47.28 | 19.96 |
| phi_on_ns | | 979.2 | 966.2 | 986.2 |
| phip_on_ns | | 977.3 | 963.8 | 984.6 |
| phibar_on_ns | | 978.9 | 966.1 | 985.9 |
| phibarp_on_ns | | 977.1 | 963.8 | 984.3 |

The largest gap is 2.7 ns under its bar at slow_hot. The same bench at the four crossings of the Makefile's
crossings target (`signoff sim signoff/crossings.toml clock --samples 0` with that target's corner and --at
arguments, same commit and changes) read a largest gap of 28.13 ns (ss_cold), 41.31 ns (ff_hot_low), 47.28 ns
(ss_bcs) and 19.96 ns (ff_wcs), a least gap of 9.50 ns (ff_wcs) and leads of at least 5.97 ns.

drc, lvs (74 devices and 11 ports match) and pex (303.4 fF of wiring) pass on clockgen in `signoff run
signoff/integrator.toml --only drc,lvs,pex` at the same commit and changes (the run is partial, and the
integrator's top, not built yet, stays open); area 5871 um2 (90.5 x 64.9 um). Mismatch is not simulated: the rows
are corner rows.

Time step (the same bench at tt, on the three-phase clockgen before phi-bar-prime): trapezoidal steps of up to 1 ns
made the outputs ring after each edge and read 13.21 ns of non-overlap, 1.3 ns short; Gear with steps of up to 1,
0.5, 0.2 and 0.05 ns read 14.43, 14.52, 14.50 and 14.55 ns (early 8.62, 8.68, 8.73, 8.75 ns). Those runs took
ngspice's default relative tolerance, 1e-3. The settings study on the extracted clockgen (docs/simulator.md, section
clock) then put that Gear setting 0.32 ns off its tight reference (Gear, reltol 2e-5, steps of at most 0.05 ns) at
slow_hot, past the study's 0.1 ns bound, and KLU with trapezoidal steps at reltol 2e-4 within 0.03 ns at every
corner, the edges setting the steps; the bench takes that setting since (orctile.design.simulator). The figures above
are those of the runs they name, at the older setting.

Cross-check (a second method on the bench's own waveforms): tests/cases/clock/clock_tt.txt is an excerpt of the tt
run's clock.txt (every row within 5 ns of a crossing of 10, 50 or 90 % of VDD, which gives the same figures as the
whole file), written by `make clock-plot` (`signoff sim signoff/integrator.toml clock --corner tt` at commit 02925e5
with uncommitted changes, which read the tt column above). tests/test_clock.py replays it as PWL sources in ngspice
and lets ngspice's `meas` find each edge of the second period by name (phi-bar's and phi-bar-prime's closing and
phi-prime's opening after the CLK rise at 2.5 us; phi's closing and phi-bar's and phi-bar-prime's opening after the
fall at 3.5 us); the four gaps, 14.15 ns (phi-bar to phi-prime), 22.75 ns (phi-bar-prime to phi-prime), 20.93 ns
(phi to phi-bar) and 14.24 ns (phi to phi-bar-prime), and phi-bar-prime's lead of that period, 8.6 ns, agree with
this module's within 1 ps. The hand cases of tests/test_clock.py check every figure on piecewise-linear waveforms
(1 ns ramps, each crossing 0.1 ns or 0.9 ns into its ramp): the three-phase cases with phi-bar-prime switching
with phi-bar, and the four phases apart (every gap of both groups, early_bar_ns at 3 ns and just under, phi-bar-prime
closing before and after phi-bar, phase and complement in both orders), gaps just past each bar, a case where only
the complements overlap (the true phases 11.2 ns apart, the windows overlapping by 10.8 ns, nonoverlap_ns
negative), and missing edges and columns, which fail.

![clock waveforms at tt](pictures/clock_tt.png)

Waveforms at tt on the extracted netlist: one period, then phi-bar-prime's and phi-bar's closing and phi-prime's and
phi's opening, then their closing and phi-bar-prime's and phi-bar's opening; dotted lines at 10 % and 90 % of VDD,
each switch's on-window shaded. Made by `make clock-plot` (`signoff sim signoff/integrator.toml clock --corner tt`,
then `python -m orctile.measure.clock ... --plot`); the caption on the picture names the configuration and the
commit (02925e5 with uncommitted changes).

## Logic cells

orctile/primitives/logic.py: `Logic(kind, w_n_um, w_p_um, l_n_um, l_p_um, drive)` for kind inv, nand2 or nor2
(`Inverter`, `Nand2`, `Nor2`); w_n_um and w_p_um are the width of each finger, drive puts that many gates in parallel
as fingers of one row (a series stack's copies mirrored to share a diffusion). The NMOS row (in a ptap ring, bulk
VSS) sits below the PMOS row (in an ntap ring, bulk VDD), both drawn by orctile.devices.mos_row; the source strap of
each supply lands on its ring. Nets in both rows (the inputs and Y) are joined by Metal3 columns, where the ports are
labelled; VDD and VSS are labelled on the rings' Metal1. The SPICE subcircuit comes from the same rows.

Signed off in signoff/primitives.toml (`signoff run signoff/primitives.toml` at commit 4453273 with this change
uncommitted, SIGNOFF PASS), each at drive 1, NMOS fingers 1/0.45 um and PMOS fingers 2/0.40 um:

| cell | devices | area_um2 | wiring_fF | drc / lvs / pex |
|---|---|---|---|---|
| inv_x1 | 2 | 48.52 | 4.46 | pass |
| nand2_x1 | 4 | 65.04 | 8.54 | pass |
| nor2_x1 | 4 | 65.04 | 8.66 | pass |

No bench measures them there; tests/test_logic.py runs each kind at drives 1 to 3 through its truth table in ngspice
(kit tt models, the generated netlist) and checks the drawn fingers against the netlist, the labelled ports and the
closed rings (the project's layout check).

## Layout

The 35 gates are placed by code in four rows in signal order (phi side; phi-prime's lead and phi's splitter right
to left; the CLK inverter and the phi-bar side up to phi-bar-prime's splitter; phi-bar-prime's lead and phi-bar's
splitter right to left), 2.5 um apart in a row and 5 um between rows, and routed by orctile.route.router in one
pass, VDD and VSS included (1118 um of wire, 185 vias). Every gate's NMOS sits in its own ptap ring and its PMOS in
its own ntap ring: `make layout-check` checks that on clockgen (57 NMOS and 57 PMOS fingers in closed rings), and so
does tests/test_clockgen.py, which also checks that every port is labelled on metal and that every net is routed,
and runs the bench on the hand-written schematic at tt.

## Open

- The wiring from clockgen's outputs to the switches comes in with the integrator's extracted top (the bench loads
  the ports only).
- Mismatch samples are not run on the clock rows.
