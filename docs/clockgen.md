# Clock generator: clockgen and its logic cells

clockgen makes the integrator's three switch phases from its single 500 kHz CLK (architecture section 5.5): phi,
phi-prime (its switches open before phi's: bottom-plate sampling) and phi-bar, each with its complement for the
transmission gates (NMOS gate on the phase, PMOS gate on the complement). A switch conducts while its NMOS gate is
above 10 % of VDD or its PMOS gate below 90 % of VDD, so every gap below is taken between switch on-windows made
from a phase and its complement together, not between the true phases (design review LR3).

Ports: CLK; PHI, PHIB (phi and its complement); PHIP, PHIPB (phi-prime); PHIBAR, PHIBARB (phi-bar); VDD, VSS.
A tgate of phi takes C = PHI, CB = PHIB.

## Circuit

Generator orctile/blocks/clockgen.py; LVS reference cells/clockgen.spice (written in SPICE, not generated).

- A cross-coupled NOR pair: NP = NOR(CLKB, PHIBAR) rises once CLK is high and the phi-bar switches are off;
  NB = NOR(CLK, PHI) once CLK is low and the phi switches are off.
- Each NOR drives four long-channel inverters (the non-overlap delay) and a splitter: two buffers to a strong node S,
  the complement driver (not S) and, one small inverter later, the phase driver. The true phase is thus the last
  output to switch off, and it is the one fed back to the other NOR.
- phi-prime is split from the phi side first; two more long-channel inverters after its S make phi, so phi-prime's
  window opens and closes earlier than phi's.

| role | cell | NMOS | PMOS | count |
|---|---|---|---|---|
| CLK inverter, first splitter stage, splitter middle | inv_x1 | 1/0.45 um | 2/0.40 um | 7 |
| splitter buffer | inv_x2 | 2 fingers of 1/0.45 um | 2 fingers of 2/0.40 um | 3 |
| phase and complement drivers | inv_x3 | 3 fingers of 1/0.45 um | 3 fingers of 2/0.40 um | 6 |
| non-overlap delay (4 a side) | inv_dly | 0.5/4.1 um | 1/4.1 um | 8 |
| phi-prime's lead | inv_dly_early | 0.5/4.7 um | 1/4.7 um | 2 |
| cross-coupled NOR | nor2_x1 | 1/0.45 um, two in parallel | 2/0.40 um, two in series | 2 |

60 devices, all sg13_hv_nmos and sg13_hv_pmos.

Delays. A long-channel inverter driving the next one's gate has a delay that grows about as L squared (its current
falls as 1/L, the next gate's area rises as L). The first choice, L 5 and 5.5 um, read 9.0 ns of non-overlap at
fast_cold on the schematic, but on the extracted layout 12.5 ns at fast_cold and a largest gap of 49.5 ns at slow_hot
(with the bench's first time step, trapezoidal steps of up to 1 ns, which reads short: see Time step), too near its
50 ns bar; the junctions and 258 fF of wiring are in the extraction only. Scaling L by the square root
of the wanted ratio gave 4.1 and 4.7 um. The largest gap is phi-prime's closing gap, which holds the non-overlap and
phi-prime's lead together, so both are kept only as long as the fast corner needs.

## Loads

The integrator's switches per phase, from the circuit of "Switched Capacitor Integrator Design and Simulations",
section "Analysis of the SC Integrator" (its charge equation and text) and architecture section 5:

| phase | switches | count |
|---|---|---|
| phi | C_S's input plate to VIN; C_F's two plates to the reference (C_F holds no charge after phi: C_F (0 - 0) in the charge equation); C_C's switch on the non-inverting input | 4 |
| phi-prime | C_S's other plate to the reference (it opens first) | 1 |
| phi-bar | C_S's input plate to the reference and its other plate to the summing node; C_F's two plates across the op-amp; C_C's node to the reference | 5 |
| static | the trim switches (two per trim bit, gates from TRIM[2:0]) | no clock load |

The count takes the larger reading where the reference's figure is not in its text: C_F with a switch on each plate
(the loop bench, benches/loop.sp, switches one plate) and C_C with a switch in each phase. Each switch is the
project's tgate cell (NMOS 10/0.45 um, PMOS 20/0.40 um). Its gate charge over a 0 to VDD step, from a scratch ngspice
run of netlists/tgate.spice (not committed) at tt, slow_hot and fast_cold, is 8 to 22 fF on C (the NMOS gate) and
16 to 37 fF on CB (the PMOS gate) as A = B runs from VDD to 0 and from 0 to VDD; with A = B at VREF it is 12 fF and
19 fF at tt, in the ratio of the two gate areas (4.5 and 8 um2) within 11 %. So PHIBAR carries at most 5 x 22 =
110 fF and PHIBARB 5 x 37 = 185 fF, plus wiring. The bench loads each output with its count of tgate cells, A and B
at VREF (where the integrator's switched nodes sit); a copy of the bench with twice the count (scratch, `signoff sim`
at every corner) moved every figure by under 0.2 ns.

## Bench and figures

benches/clock.sp: CLK from the bench, 0 to VDD, 1 ns edges, 2 us period, three periods; supply {vdd}; outputs loaded
as above; one ngspice thread; Gear integration with steps of at most 0.5 ns. The post script orctile.measure.clock
reads the bench's clock.txt and prints, in ns: nonoverlap_ns (the least gap between the windows of phi or
phi-prime switches and phi-bar switches, both edges), nonoverlap_open_ns and nonoverlap_close_ns (that least at
phi's opening and at its closing edge), early_ns (phi-prime's window closing before phi's), max_gap_ns (the largest
of those gaps) and each phase's shortest on-time. It fails, printing no figure, on a missing or garbled file and on
windows that do not follow the bench's CLK (a missing edge).

On the extracted clockgen and tgate at each corner (Magic's extraction through signoff): first measured in a scratch
configuration with the clock blocks at commit 4453273 with this change uncommitted, then in `signoff run
signoff/integrator.toml` at commit 2d74126, whose rows read the same least gap (9.71 ns), early (6.03 ns) and largest
gap (36.76 ns), all met:

| figure | bar | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| nonoverlap_ns | at least 5 | 14.52 | 23.28 | 9.71 |
| nonoverlap_open_ns (phi-bar off, then phi-prime on) | | 14.52 | 23.48 | 9.75 |
| nonoverlap_close_ns (phi off, then phi-bar on) | | 14.54 | 23.28 | 9.71 |
| early_ns | at least 3 | 8.68 | 13.43 | 6.03 |
| max_gap_ns | at most 50 | 23.23 | 36.76 | 15.75 |
| phi_on_ns | | 987.5 | 979.1 | 992.0 |
| phip_on_ns | | 985.6 | 976.6 | 990.4 |
| phibar_on_ns | | 976.6 | 963.1 | 984.1 |

drc, lvs (60 devices and 9 ports match) and pex (258.5 fF of wiring) pass on clockgen in the same run; area
4335 um2 (90 x 48 um). Mismatch is not simulated: the rows are corner rows.

Time step (the same bench at tt): trapezoidal steps of up to 1 ns made the outputs ring after each edge and read
13.21 ns of non-overlap, 1.3 ns short; Gear with steps of up to 1, 0.5, 0.2 and 0.05 ns read 14.43, 14.52, 14.50 and
14.55 ns (early 8.62, 8.68, 8.73, 8.75 ns). The bench keeps Gear and 0.5 ns (about 30 s a corner on one thread).

Cross-check (a second method on the bench's own waveforms): tests/cases/clock/clock_tt.txt is an excerpt of the tt
run's clock.txt (every row within 5 ns of a crossing of 10, 50 or 90 % of VDD, which gives the same figures as the
whole file), written by `make clock-plot`. tests/test_clock.py replays it as PWL sources in ngspice and lets ngspice's
`meas` find each edge of the second period by name (phi-bar's closing and phi-prime's opening after the CLK rise at
2.5 us; phi's closing and phi-bar's opening after the fall at 3.5 us); the two gaps, 14.52 ns and 14.54 ns, agree with
this module's within 1 ps. The hand cases of tests/test_clock.py check every figure on piecewise-linear waveforms
(1 ns ramps, each crossing 0.1 ns or 0.9 ns into its ramp), gaps just past each bar, phase and complement in both
orders, a case where only the complements overlap (the true phases 11.2 ns apart, the windows overlapping by 10.8 ns,
nonoverlap_ns negative) and missing edges, which fail.

![clock waveforms at tt](pictures/clock_tt.png)

Waveforms at tt on the extracted netlist: one period, then phi-bar's closing and phi-prime's and phi's opening, then
their closing and phi-bar's opening; dotted lines at 10 % and 90 % of VDD, each switch's on-window shaded. Made by
`make clock-plot` (`signoff sim signoff/integrator.toml clock --corner tt`, then `python -m orctile.measure.clock
... --plot`); the caption on the picture names the configuration and the commit (2d74126).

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

The 28 gates are placed by code in three rows in signal order (phi side, phi-prime's lead and phi's splitter right
to left, then the CLK inverter and the phi-bar side), 2.5 um apart in a row and 5 um between rows, and routed by
orctile.route.router in one pass, VDD and VSS included (991 um of wire, 140 vias). Every gate's NMOS sits in
its own ptap ring and its PMOS in its own ntap ring; tests/test_clockgen.py checks that with the project's layout
check (45 NMOS and 45 PMOS fingers in closed rings), that every port is labelled on metal, that every net is routed,
and runs the bench on the hand-written schematic at tt.

## Open

- The switches' count rests on the reading above until cells/sc_integrator.spice exists; the wiring from clockgen's
  outputs to the switches comes in with the integrator's extracted top (the bench loads the ports only).
- Mismatch samples are not run on the clock rows.
