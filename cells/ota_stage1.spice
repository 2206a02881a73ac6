* ota_stage1: the op-amp's first stage, written by hand (the LVS reference of orctile.blocks.ota_stage1's layout)
* IBIAS into an NMOS diode; its mirror draws the same current from the PMOS diode PB; PB biases the PMOS tail
* (1:2) feeding the PMOS pair's common source TAIL; the pair loads into an NMOS mirror, D1 on its diode, OUT1 at
* the other drain. The pair's two row-end dummy fingers (gate and body on VDD, both diffusions on TAIL) are off and
* listed; the mirrors' dummies have every terminal on one net (VSS or VDD), which LVS drops, and are left out.
.subckt ota_stage1 INP INN OUT1 IBIAS VDD VSS
* input pair, 24/1 um a side
XM1 D1 INP TAIL VDD sg13_hv_pmos w=24u l=1u ng=8 m=1
XM2 OUT1 INN TAIL VDD sg13_hv_pmos w=24u l=1u ng=8 m=1
XMD TAIL VDD TAIL VDD sg13_hv_pmos w=6u l=1u ng=2 m=1
* NMOS load mirror 1:1, 8/2 um each
XM3 D1 D1 VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
XM4 OUT1 D1 VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
* PMOS bias diode and tail 1:2, 4/1 and 8/1 um
XM5 PB PB VDD VDD sg13_hv_pmos w=4u l=1u ng=2 m=1
XM6 TAIL PB VDD VDD sg13_hv_pmos w=8u l=1u ng=4 m=1
* NMOS bias diode taking IBIAS and its mirror 1:1, 4/2 um each
XM7 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=2 m=1
XM8 PB IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=2 m=1
.ends ota_stage1
