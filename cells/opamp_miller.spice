* opamp_miller: the integrator's two-stage Miller op-amp, written in SPICE, not generated (architecture section 5.4); LVS reference of the layout
* Sizes from orctile.design.opamp (docs/opamp.md). IBIAS takes 10 uA into the NMOS diode M8; M9 feeds the
* PMOS diode M10, which biases the tail M5 (20 uA) and the second stage's load M7 (100 uA). PMOS input pair M1 (INN)
* and M2 (INP) with its bulk on the tail; NMOS mirror load M3 (diode) and M4; NMOS common-source second stage M6.
* Miller capacitor CC (19 cap_cmim units of the integrator's 100 fF, top plate on CZ) in series with the nulling
* resistor MZ, an NMOS in triode with its gate on VDD. Only sg13_hv_nmos, sg13_hv_pmos and cap_cmim; no dummies.
.subckt opamp_miller INP INN OUT VDD VSS IBIAS
* bias: NMOS mirror 1:1 of units of two 5/2 um fingers
XM8 IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=2u ng=2 m=1
XM9 PB IBIAS VSS VSS sg13_hv_nmos w=10u l=2u ng=2 m=1
* PMOS sources: mirror 1:2:10 of units of two 8/0.5 um fingers
XM10 PB PB VDD VDD sg13_hv_pmos w=16u l=0.5u ng=2 m=1
XM5 TAIL PB VDD VDD sg13_hv_pmos w=32u l=0.5u ng=4 m=1
XM7 OUT PB VDD VDD sg13_hv_pmos w=160u l=0.5u ng=20 m=1
* input pair: three units a side of two 5/1 um fingers (30/1 um a side)
XM1 D1 INN TAIL TAIL sg13_hv_pmos w=30u l=1u ng=6 m=1
XM2 D2 INP TAIL TAIL sg13_hv_pmos w=30u l=1u ng=6 m=1
* NMOS mirror load 1:1 and second stage, units of two 5.5/2 um fingers (M6: ten units)
XM3 D1 D1 VSS VSS sg13_hv_nmos w=11u l=2u ng=2 m=1
XM4 D2 D1 VSS VSS sg13_hv_nmos w=11u l=2u ng=2 m=1
XM6 OUT D2 VSS VSS sg13_hv_nmos w=110u l=2u ng=20 m=1
* compensation: nulling resistor (triode) and Miller capacitor
XMZ D2 VDD CZ VSS sg13_hv_nmos w=3u l=2u ng=1 m=1
XCC CZ OUT cap_cmim w=8.11u l=8.11u m=19
.ends opamp_miller
