* Bench-only ideal models of the integrator's cells, for tests of its switch table and of the lf bench's arithmetic
* (architecture section 6, the lf bench's cross-check; design review IR2, IR5). Written for the tests, not generated; never a
* product cell. Same subcircuit names and ports as the project's cells, so cells/sc_integrator.spice runs on them.
* Switches: ideal, 100 Ohm on, 1e12 Ohm off, on while the NMOS gate (C) is above VDD/2 at 3.3 V.
.model sw_on_high sw vt=1.65 vh=0.05 ron=100 roff=1e12
.model sw_on_low sw vt=-1.65 vh=0.05 ron=100 roff=1e12
.subckt tgate A B C CB VDD VSS
S1 A B C VSS sw_on_high
.ends tgate
.subckt tgate_sum A B C CB VDD VSS
S1 A B C VSS sw_on_high
.ends tgate_sum
* trim bit: COM to ON when G is high, to OFF when G is low
.subckt trim_switch COM ON OFF G VDD VSS
S1 COM ON G VSS sw_on_high
S2 COM OFF VSS G sw_on_low
.ends trim_switch
* one-pole op-amp: DC gain 1e5, unity gain at 10 MHz (gm 1 mS into 15.9 pF), output about VDD/2; IBIAS sinks into
* a resistor
.subckt opamp_miller INP INN OUT VDD VSS IBIAS
G1 0 X INP INN 1m
R1 X 0 100meg
C1 X 0 15.9p
E1 OUT 0 VMID 0 1
B1 VMID 0 V = V(X) + V(VDD, VSS) / 2
RB IBIAS VSS 10k
.ends opamp_miller
* capacitors in units of 100 fF and sub-units of 12.5 fF, in cap_array's port order
.subckt cap_array CS_TOP CS_BOT CF_TOP CF_BOT CI_TOP CI_BOT CC_TOP CC_BOT CSF_TOP CSF_BOT CT0_TOP CT0_BOT CT1_TOP
+ CT1_BOT CT2_TOP CT2_BOT DUM
CCS CS_TOP CS_BOT 900f
CCF CF_TOP CF_BOT 400f
CCI CI_TOP CI_BOT 1100f
CCC CC_TOP CC_BOT 2300f
CCSF CSF_TOP CSF_BOT 50f
CCT0 CT0_TOP CT0_BOT 12.5f
CCT1 CT1_TOP CT1_BOT 25f
CCT2 CT2_TOP CT2_BOT 50f
RDUM DUM 0 1meg
.ends cap_array
* phases from CLK and three delayed copies (t1 5 ns, t2 10 ns, t3 15 ns; R and F are CLK's rise and fall):
* phi-prime [R+t2, F], phi [R+t3, F+t1], phi-bar-prime [F+t2, R], phi-bar [F+t3, R+t1]
.subckt clockgen CLK PHI PHIB PHIP PHIPB PHIBAR PHIBARB PHIBARP PHIBARPB VDD VSS
T1 CLK 0 D1 0 Z0=50 TD=5n
R1 D1 0 50
T2 CLK 0 D2 0 Z0=50 TD=10n
R2 D2 0 50
T3 CLK 0 D3 0 Z0=50 TD=15n
R3 D3 0 50
BP PHIP 0 V = V(VDD) * (V(CLK) > V(VDD) / 2) * (V(D2) > V(VDD) / 2)
BA PHI 0 V = V(VDD) * (V(D3) > V(VDD) / 2) * (V(D1) > V(VDD) / 2)
BQ PHIBARP 0 V = V(VDD) * (V(D2) < V(VDD) / 2) * (V(CLK) < V(VDD) / 2)
BB PHIBAR 0 V = V(VDD) * (V(D3) < V(VDD) / 2) * (V(D1) < V(VDD) / 2)
BPB PHIPB 0 V = V(VDD) - V(PHIP)
BAB PHIB 0 V = V(VDD) - V(PHI)
BQB PHIBARPB 0 V = V(VDD) - V(PHIBARP)
BBB PHIBARB 0 V = V(VDD) - V(PHIBAR)
* a 1 GOhm load on each phase: a node that only a B source drives has no diagonal element in the matrix, and KLU (the
* lf bench's solver, orctile.design.simulator) can't put the bench's .nodeset on it
RLA PHI 0 1g
RLAB PHIB 0 1g
RLP PHIP 0 1g
RLPB PHIPB 0 1g
RLB PHIBAR 0 1g
RLBB PHIBARB 0 1g
RLQ PHIBARP 0 1g
RLQB PHIBARPB 0 1g
.ends clockgen
