nmos_hv drain current at |Vgs| = |Vds| = VDD/2, bulk at the source
Vdd vdd 0 {vdd}
Vg g 0 {vdd/2}
Vd d 0 {vdd/2}
Vs s 0 0
Vb b 0 0
Xdut d g s b nmos_hv
.control
set num_threads=1
op
let id_ua = abs(i(Vd)) * 1e6
echo "id_ua = $&id_ua"
.endc
.end
