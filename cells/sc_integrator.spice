* sc_integrator: the parasitic-compensated switched-capacitor integrator, written in SPICE, not generated (the LVS
* reference of orctile.blocks.sc_integrator's layout; architecture section 5). Topology of "Switched Capacitor
* Integrator Design and Simulations", section "Analysis of the SC Integrator"; unit counts of docs/sizing.md.
* Nets: V1 is C_S's input plate (MIM bottom), V2 its summing-side plate (MIM top); SUM is the summing node (the
* op-amp's INN); CFT and CFB are C_F's top (summing side) and bottom (output side) plates; INP is the op-amp's
* non-inverting input, where the mirror capacitor C_C's top plate sits. Every MIM top plate faces SUM or its mirror.
* Phases from clockgen: phi (PHI, PHIB) with phi-prime (PHIP, PHIPB), which opens first; phi-bar (PHIBAR, PHIBARB)
* with phi-bar-prime (PHIBARP, PHIBARPB), which opens first. The summing-side switches of C_S and C_F are on the
* primed phases, so every switch whose channel charge follows the signal opens on a floating plate. A tgate takes
* the phase on its NMOS gate (C) and the complement on its PMOS gate (CB).
* The two summing-side switches (XSV2SUM, XSFTSUM) are tgate_sum, a quarter of tgate (NMOS 2.5/0.45 um, PMOS
* 5/0.40 um): their channel charge, when phi-bar-prime opens, splits between SUM and the plates by the op-amp's output
* impedance, which follows VOUT at 0 pF; at tgate's size it put the second harmonic at -59.6 dBc at fast_cold. C_F's
* top-plate reset (XSFTREF) is tgate_sum too (below).
.subckt sc_integrator VDD VSS VREF IBIAS CLK VIN VOUT TRIM2 TRIM1 TRIM0
XCLK CLK PHI PHIB PHIP PHIPB PHIBAR PHIBARB PHIBARP PHIBARPB VDD VSS clockgen
XOP INP SUM VOUT VDD VSS IBIAS opamp_miller
* capacitors: C_S = CS (9 units) + CSF (4 sub-units) + the trim bits CT0, CT1, CT2 (1, 2, 4 sub-units of C_u/8);
* C_F and C_I; C_C from INP to VREF; the dummies on VSS
XCAP V2 V1 CFT CFB SUM VOUT INP VREF V2 V1 T0 V1 T1 V1 T2 V1 VSS cap_array
* C_S: VIN sampled on V1 in phi; V2 held at VREF in phi-prime, which opens first, so VIN's switch opens on a floating
* plate (bottom-plate sampling, design review IR1); in phi-bar V1 goes to VREF and, from phi-bar-prime, V2 to the
* summing node
XSVIN VIN V1 PHI PHIB VDD VSS tgate
XSV1REF V1 VREF PHIBAR PHIBARB VDD VSS tgate
XSV2REF V2 VREF PHIP PHIPB VDD VSS tgate
XSV2SUM V2 SUM PHIBARP PHIBARPB VDD VSS tgate_sum
* C_F switched on both plates: both at VREF in phi, so it holds no charge when each integration starts (the
* reference's C_F (0 - 0) in t1, design review IR2), and across the op-amp in phi-bar; its summing-side switch on
* phi-bar-prime opens first, so the output-side switch's charge, which follows VOUT, can't reach the summing node.
* The top plate's reset switch (XSFTREF) is tgate_sum: the channel charge it leaves on CFT when phi opens is carried
* to SUM in phi-bar and has no twin on INP, and it follows the clocks' swing, which is VDD's; at tgate's size it set
* the output's move with VDD (PSRR 47.4, 44.2 and 54.0 dB at tt, slow_hot and fast_cold against 49; docs/psrr.md).
XSFTREF CFT VREF PHI PHIB VDD VSS tgate_sum
XSFBREF CFB VREF PHI PHIB VDD VSS tgate
XSFTSUM CFT SUM PHIBARP PHIBARPB VDD VSS tgate_sum
XSFBOUT CFB VOUT PHIBAR PHIBARB VDD VSS tgate
* C_I is always across the op-amp (XCAP's CI_TOP on SUM, CI_BOT on VOUT).
* The mirror on the non-inverting input: C_C always on INP, set to VREF in phi-prime by the twin of C_S's summing-side
* reset switch, which opens at the same edge, so the charge that switch throws onto C_S's top plate has its match on
* INP ("Switched Capacitor Integrator Design and Simulations", section "Analysis of the SC Integrator": the node is
* set to the reference in one phase and holds C_C in the other). INP never floats on less than C_C: a first draft
* that switched C_C off INP in phi left INP on its gate and junctions alone, and the switch's charge moved it 0.4 V.
* The output offset comes mostly from the summing-side switches, which this twin does not mirror: with it or without
* it the offset differs by under 1 mV (docs/integrator.md).
XSMREF INP VREF PHIP PHIPB VDD VSS tgate
* trim: each bit's top plate on V2 when the bit is 1 and on VREF when 0, through a static switch
XT0 T0 V2 VREF TRIM0 VDD VSS trim_switch
XT1 T1 V2 VREF TRIM1 VDD VSS trim_switch
XT2 T2 V2 VREF TRIM2 VDD VSS trim_switch
.ends sc_integrator
