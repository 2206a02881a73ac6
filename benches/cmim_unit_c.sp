cmim_unit capacitance at 1 MHz from the imaginary part of the source current
* The AC source sits at the supply as its DC level; MINUS is the ground node.
Vplus plus 0 dc {vdd} ac 1
Xdut plus 0 cmim_unit
.control
set num_threads=1
ac lin 1 1meg 1meg
let c_ff = -imag(i(Vplus)) / (2 * pi * 1e6) * 1e15
echo "c_ff = $&c_ff"
.endc
.end
