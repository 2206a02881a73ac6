* clockgen: phi, phi-prime and phi-bar with complements from CLK, written in SPICE, not generated (the LVS reference of
* orctile.blocks.clockgen's layout; architecture section 5.5, design review LR3).
* NP = NOR(CLKB, PHIBAR) starts phi once CLK is high and phi-bar is off; NB = NOR(CLK, PHI) starts phi-bar once
* CLK is low and phi is off. Each runs through four long-channel inverters (L 4.1 um: the non-overlap delay) to a
* splitter: two buffers to S, the complement driver (not S) and, one small inverter later, the phase driver.
* phi-prime is split first; two more long-channel inverters (L 4.7 um) after its S make phi, so phi-prime's
* switches open and close earlier. phi-bar-prime is split from the phi-bar side in the same way, so the integrator's
* summing-side switches open before C_F's output-side switch (docs/clockgen.md). A transmission gate takes the phase
* on its NMOS and the complement on its PMOS.
.subckt clockgen CLK PHI PHIB PHIP PHIPB PHIBAR PHIBARB PHIBARP PHIBARPB VDD VSS
* CLK inverter and the cross-coupled NORs
XCLK CLK CLKB VDD VSS cg_inv1
XNP CLKB PHIBAR NP VDD VSS cg_nor2
XNB CLK PHI NB VDD VSS cg_nor2
* phi side: non-overlap delay, phi-prime's splitter
XDP0 NP DP0 VDD VSS cg_dly
XDP1 DP0 DP1 VDD VSS cg_dly
XDP2 DP1 DP2 VDD VSS cg_dly
XDP3 DP2 DP3 VDD VSS cg_dly
XSP1 DP3 SP1 VDD VSS cg_inv1
XSP2 SP1 SPS VDD VSS cg_inv2
XSPXB SPS PHIPB VDD VSS cg_inv3
XSPM SPS SPM VDD VSS cg_inv1
XSPX SPM PHIP VDD VSS cg_inv3
* phi-prime's lead, then phi's splitter
XDQ0 SPS DQ0 VDD VSS cg_dly_early
XDQ1 DQ0 DQ1 VDD VSS cg_dly_early
XSA1 DQ1 SA1 VDD VSS cg_inv1
XSA2 SA1 SAS VDD VSS cg_inv2
XSAXB SAS PHIB VDD VSS cg_inv3
XSAM SAS SAM VDD VSS cg_inv1
XSAX SAM PHI VDD VSS cg_inv3
* phi-bar side: non-overlap delay, phi-bar-prime's splitter
XDB0 NB DB0 VDD VSS cg_dly
XDB1 DB0 DB1 VDD VSS cg_dly
XDB2 DB1 DB2 VDD VSS cg_dly
XDB3 DB2 DB3 VDD VSS cg_dly
XSQ1 DB3 SQ1 VDD VSS cg_inv1
XSQ2 SQ1 SQS VDD VSS cg_inv2
XSQXB SQS PHIBARPB VDD VSS cg_inv3
XSQM SQS SQM VDD VSS cg_inv1
XSQX SQM PHIBARP VDD VSS cg_inv3
* phi-bar-prime's lead, then phi-bar's splitter
XDR0 SQS DR0 VDD VSS cg_dly_early
XDR1 DR0 DR1 VDD VSS cg_dly_early
XSB1 DR1 SB1 VDD VSS cg_inv1
XSB2 SB1 SBS VDD VSS cg_inv2
XSBXB SBS PHIBARB VDD VSS cg_inv3
XSBM SBS SBM VDD VSS cg_inv1
XSBX SBM PHIBAR VDD VSS cg_inv3
.ends clockgen

* inverters: NMOS fingers of 1 um (L 0.45 um), PMOS fingers of 2 um (L 0.40 um); one, two or three fingers each
.subckt cg_inv1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends cg_inv1

.subckt cg_inv2 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=1
XMP Y A VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 m=1
.ends cg_inv2

.subckt cg_inv3 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=3 m=1
XMP Y A VDD VDD sg13_hv_pmos w=6u l=0.4u ng=3 m=1
.ends cg_inv3

* long-channel delay inverters: 0.5/4.1 and 1/4.1 um; 0.5/4.7 and 1/4.7 um
.subckt cg_dly A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.5u l=4.1u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos w=1u l=4.1u ng=1 m=1
.ends cg_dly

.subckt cg_dly_early A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.5u l=4.7u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos w=1u l=4.7u ng=1 m=1
.ends cg_dly_early

* NOR2: NMOS 1/0.45 um in parallel, PMOS 2/0.40 um in series (A at VDD)
.subckt cg_nor2 A B Y VDD VSS
XMNA Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMNB Y B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPA X A VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMPB Y B X VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends cg_nor2
