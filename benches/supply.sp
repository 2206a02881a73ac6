supply: the integrator's mean supply current with the clock running, the bias current counted once
* Architecture section 6 (supply bench), design review DR8. VDD feeds the block alone; the 10 uA into IBIAS comes from
* its own source Vbias (the chip's reference), so i(Vdd) does not hold it and it is added once, measured. A source
* that delivers current reads a negative current in ngspice, so idd_ua = -(mean i(Vdd) + mean i(Vbias)) x 1e6, over
* 20 clock periods after 20. VIN at VREF, trim code 4, VOUT load 5 pF; the row sets VDD to 3.3 V.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vbias 0 {vdd}
Ibias vbias ibias 10u
Vref vref 0 {vdd/2}
Vclk clk 0 PULSE(0 {vdd} 1u 2n 2n 998n 2u)
Vin vin vref 0
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Xdut vdd vss vref ibias clk vin vout trim2 trim1 trim0 sc_integrator
Cload vout 0 5p
* the state CLK = 0 (phi-bar on) as the start of the cross-coupled NORs' operating point, as the clock bench
.nodeset v(xdut.phi)=0 v(xdut.phib)={vdd} v(xdut.phip)=0 v(xdut.phipb)={vdd} v(xdut.phibar)={vdd}
+ v(xdut.phibarb)=0 v(xdut.phibarp)={vdd} v(xdut.phibarpb)=0
.ic v(vout)={vdd/2} v(xdut.sum)={vdd/2} v(xdut.inp)={vdd/2}
* the bench's simulator settings (orctile.design.simulator, docs/simulator.md): this line and the tran's largest step
.option klu method=trap reltol=0.0002
.control
set num_threads=1
set numdgt=10
tran 2n 80u 0 50n
meas tran i_vdd avg i(vdd) from=40u to=80u
meas tran i_bias avg i(vbias) from=40u to=80u
let idd_ua = -(i_vdd + i_bias) * 1e6
let ibias_ua = -i_bias * 1e6
print idd_ua ibias_ua
.endc
.end
