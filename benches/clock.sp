clock: clockgen's switch on-windows from CLK at 500 kHz, each output loaded by the integrator's transmission gates
* Architecture sections 5.5 and 6; design review LR3. orctile.measure.clock (the post script) reads clock.txt and
* prints nonoverlap_ns, early_ns, early_bar_ns, max_gap_ns and each phase's on-time from the windows of phase and
* complement.
* Loads (docs/clockgen.md), the switches of cells/sc_integrator.spice per phase: phi 3 tgate cells (C_S's input
* switch, C_F's two reset switches), phi-prime 2 (C_S's top plate to VREF, the mirror switch on the non-inverting
* input), phi-bar 2 (C_S's input plate to VREF, C_F's output-side switch), phi-bar-prime 2 (C_S's top plate and C_F's
* top plate to the summing node; tgate_sum, a quarter of tgate); the trim switches are static.
* Each load has A and B at VREF = VDD/2, where the integrator's switched nodes sit.
* CLK: 0 to VDD, 1 ns edges, 2 us period; edges from 0.5 us, three periods, the record ends 1 us after the last.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vdd/2}
Vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 999n 2u)
Xdut clk phi phib phip phipb phibar phibarb phibarp phibarpb vdd vss clockgen
* the state CLK = 0 gives (phi-bar and phi-bar-prime on), as a start for the operating point of the cross-coupled NORs
.nodeset v(phi)=0 v(phib)={vdd} v(phip)=0 v(phipb)={vdd} v(phibar)={vdd} v(phibarb)=0 v(phibarp)={vdd} v(phibarpb)=0
XLA1 vref vref phi phib vdd vss tgate
XLA2 vref vref phi phib vdd vss tgate
XLA3 vref vref phi phib vdd vss tgate
XLP1 vref vref phip phipb vdd vss tgate
XLP2 vref vref phip phipb vdd vss tgate
XLB1 vref vref phibar phibarb vdd vss tgate
XLB2 vref vref phibar phibarb vdd vss tgate
XLQ1 vref vref phibarp phibarpb vdd vss tgate_sum
XLQ2 vref vref phibarp phibarpb vdd vss tgate_sum
* the bench's simulator settings (orctile.design.simulator, docs/simulator.md): this line and the tran's largest step.
* The edges set the steps: against the reference (Gear, reltol 2e-5, steps of at most 0.05 ns) this setting reads every
* gap within 0.03 ns at each corner, where Gear at ngspice's reltol 1e-3 with steps of at most 0.5 ns read 0.32 ns off
.option klu method=trap reltol=0.0002
.tran 0.1n 6.5u 0 50n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata clock.txt v(clk) v(phi) v(phib) v(phip) v(phipb) v(phibar) v(phibarb) v(phibarp) v(phibarpb) v(vdd)
.endc
.end
