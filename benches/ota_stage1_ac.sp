ota_stage1: open-loop gain and unity-gain frequency of the op-amp's first stage into 1 pF
* OUT1 falls as INP rises, so the DC loop closes on INP: INP takes its DC from OUT1 through Lfb and the AC drive from
* VREF through Cdrive; from a few mHz up the stage is open (L and C resonate at 5 uHz). INN is held at VREF; IBIAS
* 10 uA from VDD. Load: 1 pF on OUT1, about the second stage's gate (the op-amp's M6, 110/2 um) before its Miller
* multiplication. The gain is v(OUT1)/(v(INN) - v(INP)): gain_db at 1 Hz, ugf_mhz where it falls through 0 dB.
* The DC loop holds OUT1 at VREF, above the level it takes in the op-amp (the second stage's gate); printed as
* vout1_v.
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 10u
Vref vref 0 {vdd/2}
Vinn inn vref 0
Lfb out1 inp 1G
Cdrive inp drive 1
Vac drive vref dc 0 ac 1
Cload out1 0 1p
Xdut inp inn out1 ibias vdd vss ota_stage1
.control
set num_threads=1
op
let vout1_v = v(out1)
echo "vout1_v = $&vout1_v"
ac dec 20 1 10G
let gain_db = db(v(out1) / (v(inn) - v(inp)))
meas ac gain_1hz_db find gain_db at=1
let dc_gain_db = gain_1hz_db
meas ac f_unity_hz when gain_db=0 fall=1
let ugf_mhz = f_unity_hz / 1e6
echo "gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
