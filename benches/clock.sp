clock: clockgen's switch on-windows from CLK at 500 kHz, each output loaded by the integrator's transmission gates
* Architecture sections 5.5 and 6; design review LR3. orctile.measure.clock (the post script) reads clock.txt and
* prints nonoverlap_ns, early_ns, max_gap_ns and each phase's on-time from the windows of phase and complement.
* Loads (docs/clockgen.md, from "Switched Capacitor Integrator Design and Simulations", section "Analysis of the SC
* Integrator"): phi 4 tgate cells (C_S's input switch, C_F's two reset switches, C_C's switch), phi-prime 1 (C_S's
* switch to the reference), phi-bar 5 (C_S's two, C_F's two, C_C's reset switch); the trim switches are static.
* Each load has A and B at VREF = VDD/2, where the integrator's switched nodes sit.
* CLK: 0 to VDD, 1 ns edges, 2 us period; edges from 0.5 us, three periods, the record ends 1 us after the last.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vdd/2}
Vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 999n 2u)
Xdut clk phi phib phip phipb phibar phibarb vdd vss clockgen
* the state CLK = 0 gives (phi-bar on), as a start for the operating point of the cross-coupled NORs
.nodeset v(phi)=0 v(phib)={vdd} v(phip)=0 v(phipb)={vdd} v(phibar)={vdd} v(phibarb)=0
XLA1 vref vref phi phib vdd vss tgate
XLA2 vref vref phi phib vdd vss tgate
XLA3 vref vref phi phib vdd vss tgate
XLA4 vref vref phi phib vdd vss tgate
XLP1 vref vref phip phipb vdd vss tgate
XLB1 vref vref phibar phibarb vdd vss tgate
XLB2 vref vref phibar phibarb vdd vss tgate
XLB3 vref vref phibar phibarb vdd vss tgate
XLB4 vref vref phibar phibarb vdd vss tgate
XLB5 vref vref phibar phibarb vdd vss tgate
* Gear integration and steps of at most 0.5 ns: with trapezoidal steps of 1 ns the outputs ring and the gaps read
* 1.3 ns short; with Gear steps of 0.05 ns the figures move by under 0.1 ns (docs/clockgen.md)
.options method=gear
.tran 0.1n 6.5u 0 0.5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata clock.txt v(clk) v(phi) v(phib) v(phip) v(phipb) v(phibar) v(phibarb) v(vdd)
.endc
.end
