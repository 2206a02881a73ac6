diff_pair input offset: the differential gate voltage V(G1) - V(G2) that equalises the two drain currents
* Ideal 20 uA tail from VDD into S (10 uA a side, the op-amp's plan, architecture section 5.4), B at VDD; both drains
* held at 1.0 V through 0 V sense sources; gates at VDD/2 (VREF, the op-amp's input common mode) +- vid/2.
* vid is swept over +-25 mV in 0.05 mV steps and vos is where I(D1) - I(D2) crosses zero; a failed meas voids the run.
* Prints vos_mv (signed), vos_abs_mv, and gm_id_per_v (gm / I_D of one side at balance, from the slope there).
Vdd vdd 0 {vdd}
Itail vdd s 20u
Vdrain d 0 1.0
Vsense1 d1 d 0
Vsense2 d2 d 0
Vcm cm 0 {vdd/2}
Vid id 0 0
Eg1 g1 cm id 0 0.5
Eg2 g2 cm id 0 -0.5
Xdut d1 d2 g1 g2 s vdd diff_pair
.control
set num_threads=1
dc Vid -25m 25m 0.05m
let idiff = i(Vsense1) - i(Vsense2)
meas dc vos when idiff=0
* I(D1) - I(D2) falls by one side's gm per volt of vid (each side moves by vid/2; raising G1 turns side 1 off)
let vlo = vos - 1m
let vhi = vos + 1m
meas dc ilo find idiff at=$&vlo
meas dc ihi find idiff at=$&vhi
let vos_mv = vos * 1000
let vos_abs_mv = abs(vos_mv)
let gm_id_per_v = (ilo - ihi) / 2m / 10u
echo "vos_mv = $&vos_mv"
echo "vos_abs_mv = $&vos_abs_mv"
echo "gm_id_per_v = $&gm_id_per_v"
.endc
.end
