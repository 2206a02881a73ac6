tgate on-resistance over the input range 0..VDD, switch on (C = VDD, CB = 0)
* Ron = 10 mV / |I| with A swept from 10 mV to VDD and B 10 mV below A; prints the largest, in kOhm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vc c 0 {vdd}
Vcb cb 0 0
Va a 0 0
Vab a b 10m
Xdut a b c cb vdd vss tgate
.dc Va 0.01 {vdd} 0.01
.control
set num_threads=1
run
let ron_kohm = 0.01 / abs(i(Vab)) / 1000
let rmax = vecmax(ron_kohm)
echo "ron_max_kohm = $&rmax"
.endc
.end
