* ota_stage1: the op-amp's first stage, written in SPICE, not generated (the LVS reference of orctile.blocks.ota_stage1's layout)
* Sizes and names of opamp_miller's first stage (docs/opamp.md): IBIAS into the NMOS diode M8; M9 draws the same
* current from the PMOS diode M10 (PB); PB biases the tail M5 (1:2) feeding the PMOS pair's common source TAIL,
* the pair's bulk on the tail; the pair loads into the NMOS mirror M3 (diode, D1), M4 (OUT1). The drawn rows' dummy
* fingers have every terminal on one net (TAIL, VDD or VSS), which LVS drops, and are left out.
.subckt ota_stage1 INP INN OUT1 IBIAS VDD VSS
* input pair, 30/1 um a side (6 fingers of 5 um)
XM1 D1 INN TAIL TAIL sg13_hv_pmos w=30u l=1u ng=6 m=1
XM2 OUT1 INP TAIL TAIL sg13_hv_pmos w=30u l=1u ng=6 m=1
* NMOS load mirror 1:1, 11/2 um each
XM3 D1 D1 VSS VSS sg13_hv_nmos w=11u l=2u ng=2 m=1
XM4 OUT1 D1 VSS VSS sg13_hv_nmos w=11u l=2u ng=2 m=1
* PMOS diode and tail 1:2, 16/0.5 and 32/0.5 um
XM10 PB PB VDD VDD sg13_hv_pmos w=16u l=0.5u ng=2 m=1
XM5 TAIL PB VDD VDD sg13_hv_pmos w=32u l=0.5u ng=4 m=1
* NMOS bias diode taking IBIAS and its mirror 1:1, 10/2 um each
XM8 IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=2u ng=2 m=1
XM9 PB IBIAS VSS VSS sg13_hv_nmos w=10u l=2u ng=2 m=1
.ends ota_stage1
