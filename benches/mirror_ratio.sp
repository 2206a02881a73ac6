current_mirror ratio error: 10 uA into the diode IN, each output held at V(IN) (matched drain voltages)
* The op-amp's IBIAS of 10 uA (architecture section 5.4) from an ideal source; E sources copy V(IN) onto OUT1 and
* OUT2 through 0 V sense sources. The cell's drawn ratios are 1:2:4 (IN 2 fingers, OUT1 4, OUT2 8 of 2/2 um).
* Prints err_out1_pct and err_out2_pct = I_OUTk / (N_k I_IN) - 1 in % (signed), err_pct = the larger magnitude,
* and gm_id_per_v of the diode: (dI/I) / dV(IN) for I_IN stepped from 10 to 10.1 uA.
Vdd vdd 0 {vdd}
Iin vdd nin 10u
Vsense_in nin in 0
Eout1 o1 0 in 0 1
Vsense1 o1 out1 0
Eout2 o2 0 in 0 1
Vsense2 o2 out2 0
Xdut in out1 out2 0 0 current_mirror
.control
set num_threads=1
op
let i_in = i(Vsense_in)
let err_out1_pct = (i(Vsense1) / (2 * i_in) - 1) * 100
let err_out2_pct = (i(Vsense2) / (4 * i_in) - 1) * 100
let err_pct = max(abs(err_out1_pct), abs(err_out2_pct))
echo "err_out1_pct = $&err_out1_pct"
echo "err_out2_pct = $&err_out2_pct"
echo "err_pct = $&err_pct"
* the second op makes a new plot: V(IN) of the first is carried in a variable
set vin = $&v(in)
alter Iin dc = 10.1u
op
let gm_id_per_v = 0.01 / (v(in) - $vin)
echo "gm_id_per_v = $&gm_id_per_v"
.endc
.end
