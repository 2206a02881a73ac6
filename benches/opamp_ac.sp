opamp_ac: open-loop gain of opamp_miller, its DC closed by a bench-only large L and C (architecture section 6)
* INN takes the AC drive from VREF through Cdrive and its DC from OUT through Lfb, so at DC the op-amp is a follower
* at VREF and above a few mHz it is open (L and C resonate at 5 uHz; the loop they close has |A|/(w^2 L C) < 1e-6 at
* 1 Hz for A up to 1e5). INP is held at VREF. The gain is v(OUT)/(v(INP) - v(INN)), read at 1 Hz for the DC gain, far
* below the dominant pole (hundreds of Hz). No load on OUT: gbw_mhz is where |gain| falls through 1, gm1/(2 pi Cc)
* for a Miller op-amp whose second pole lies above it.
* Swing (design review LR4): Vshift in series with Lfb moves OUT to VREF -1.25 V and VREF +1.25 V while both inputs
* stay at VREF (the loop through Lfb holds INN at VREF + offset); the gain at each end at 1 Hz, gain_swing_db the lower.
* Prints dc_gain_db, gbw_mhz, gain_swing_db (and gain_lo_db, gain_hi_db), the output levels vout_mid_v, vout_lo_v,
* vout_hi_v, and idd_ua, the current from VDD at mid-rail with IBIAS fed from VDD (counted once).
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 10u
Vref vref 0 {vdd/2}
Vinp inp vref 0
Vshift out outl 0
Lfb outl inn 1G
Cdrive inn drive 1
Vac drive vref dc 0 ac 1
Xdut inp inn out vdd vss ibias opamp_miller
.control
set num_threads=1
* each figure is echoed in the plot that holds it; set variables carry values across plots
op
let idd_ua = -i(Vdd) * 1e6
let vout_mid_v = v(out)
echo "idd_ua = $&idd_ua"
echo "vout_mid_v = $&vout_mid_v"
ac dec 20 1 10G
let gain_db = db(v(out) / (v(inp) - v(inn)))
meas ac gain_1hz_db find gain_db at=1
let dc_gain_db = gain_1hz_db
meas ac f_unity_hz when gain_db=0 fall=1
let gbw_mhz = f_unity_hz / 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"
* the swing ends: a new operating point and a 1 Hz point at each
alter Vshift dc = -1.25
op
let vout_lo_v = v(out)
echo "vout_lo_v = $&vout_lo_v"
ac lin 1 1 1
let gain_lo_db = db(v(out) / (v(inp) - v(inn)))
echo "gain_lo_db = $&gain_lo_db"
set gain_lo = $&gain_lo_db
alter Vshift dc = 1.25
op
let vout_hi_v = v(out)
echo "vout_hi_v = $&vout_hi_v"
ac lin 1 1 1
let gain_hi_db = db(v(out) / (v(inp) - v(inn)))
echo "gain_hi_db = $&gain_hi_db"
let gain_swing_db = min($gain_lo, gain_hi_db)
echo "gain_swing_db = $&gain_swing_db"
.endc
.end
