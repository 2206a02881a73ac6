trim_switch on-resistance of each side at mid-supply (COM at VDD/2, 10 mV across the closed side)
* X1 with G = VDD closes COM-ON (the NMOS), X2 with G = 0 closes COM-OFF (the PMOS); each open side is tied to COM,
* so it carries no current; Ron = 10 mV / |I| of the closed side, printed in kOhm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcom com 0 {vdd/2}
Von com on1 10m
Voff com off2 10m
X1 com on1 com vdd vdd vss trim_switch
X2 com com off2 vss vdd vss trim_switch
.control
set num_threads=1
op
let ron_on_kohm = 0.01 / abs(i(Von)) / 1000
let ron_off_kohm = 0.01 / abs(i(Voff)) / 1000
echo "ron_on_kohm = $&ron_on_kohm"
echo "ron_off_kohm = $&ron_off_kohm"
.endc
.end
