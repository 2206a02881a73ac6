cp: the summing node's capacitance C_P in the integrating phase, on the cells at their bias point
* Architecture section 5.1, design review IR8: C_C = C_S + C_I + C_P ("Switched Capacitor Integrator Design and
* Simulations", section "Analysis of the SC Integrator"), with C_P all else on the summing node: the op-amp's input
* gate, switch junctions, wiring and the MIM plates' own parasitics. The network is cells/sc_integrator.spice's in
* phi-bar, built from the opamp_miller, cap_array, tgate and trim_switch cells: SUM holds the op-amp's INN and C_I's top
* plate; through the on phi-bar-prime switches C_S's top plate V2 (CS, the fixed group CSF and, at trim code 4, CT2
* through its static switch; CT0 and CT1 on VREF through theirs; the off phi-prime switch to VREF) and C_F's top plate
* CFT (with its off phi switch to VREF). Phi-bar and phi-bar-prime switches take the same static drive, as do phi
* and phi-prime. The far plates (V1 through the on phi-bar switch to VREF, CFB through the on phi-bar switch to VOUT,
* C_I's bottom plate on VOUT) reach their nets through bench-only 0 V sources, so the AC currents of C_S, C_F and C_I
* are read apart and C_P = (I_total - I_CS - I_CF - I_CI) / (j w V) at SUM.
* Bench-only sources: VOUT at VREF, since the phi-bar network has no DC path round the op-amp and, with SUM driven,
* the op-amp is open loop: its output would swing about -A times the drive and C_I's and C_F's far plates would
* carry the op-amp's gain, not their capacitance; held at VREF, they are AC ground, the fixed node to which the
* charge equation's C_P is taken. SUM at VREF (DC) with the 1 V AC drive. INP as in phi-bar: C_C's top plate and the off
* phi-prime switch to VREF, its DC from a bench-only 100 MOhm to VREF (as the loop bench), 70 kOhm of C_C at 1 MHz.
* Capacitances from the imaginary parts, two points a decade from 10 kHz to 10 MHz. cp_ff and its parts are read at
* 1 MHz, near the rate at which charge moves in phi-bar (settling in 0.5 us takes about 5 MHz, design review of the
* op-amp and clock work), where the node is capacitive:
* cp_spread_pct is the largest relative difference of the 316 kHz, 3.16 MHz and 10 MHz readings from it. Lower, the
* op-amp's first stage, open with VOUT held, swings its output and INP follows the drive further (inp_10k_pct and
* inp_1meg_pct, INP's AC amplitude in % of the drive), so less of the drive lies across the input pair and across the
* array's coupling from C_I's top plate to C_C's, and the node reads less: cp_10k_ff and cp_100k_ff. tail_op_v,
* inp_op_v and idd_ua show the bias point.
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 10u
Vref vref 0 {vdd/2}
Vout vout vref 0
Rinp inp vref 100meg
Vin vin vref 0
Vsum sum 0 DC {vdd/2} AC 1
* phases: phi-bar and phi-bar-prime on (phibar, complement phibarb); phi and phi-prime off (phi, phib)
Vphibar phibar 0 {vdd}
Vphibarb phibarb 0 0
Vphi phi 0 0
Vphib phib 0 {vdd}
* trim code 4: TRIM2 = 1, TRIM1 = TRIM0 = 0
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Xop inp sum vout vdd vss ibias opamp_miller
Xcap v2 cs_b cft cf_b sum ci_b inp vref v2 csf_b t0 v1 t1 v1 t2 ct2_b vss cap_array
* far-plate current senses (bench only)
Vics cs_b v1 0
Vicsf csf_b v1 0
Vict2 ct2_b v1 0
Vicf cf_b cfb 0
Vici ci_b vout 0
* switches, as in cells/sc_integrator.spice
XSVIN vin v1 phi phib vdd vss tgate
XSV1REF v1 vref phibar phibarb vdd vss tgate
XSV2REF v2 vref phi phib vdd vss tgate
XSV2SUM v2 sum phibar phibarb vdd vss tgate_sum
XSFTREF cft vref phi phib vdd vss tgate_sum
XSFBREF cfb vref phi phib vdd vss tgate
XSFTSUM cft sum phibar phibarb vdd vss tgate_sum
XSFBOUT cfb vout phibar phibarb vdd vss tgate
XSMREF inp vref phi phib vdd vss tgate
XT0 t0 v2 vref trim0 vdd vss trim_switch
XT1 t1 v2 vref trim1 vdd vss trim_switch
XT2 t2 v2 vref trim2 vdd vss trim_switch
.control
set num_threads=1
op
let tail_op_v = v(xop.tail)
let inp_op_v = v(inp)
let idd_ua = -i(vdd) * 1e6
echo "tail_op_v = $&tail_op_v"
echo "inp_op_v = $&inp_op_v"
echo "idd_ua = $&idd_ua"
* 10 k, 31.6 k, 100 k, 316 k, 1 M, 3.16 M and 10 MHz: the reading at 1 MHz (index 4)
ac dec 2 10k 10meg
let w = 2 * pi * frequency
let total = imag(-i(vsum)) / w * 1e15
let cs = imag(i(vics) + i(vicsf) + i(vict2)) / w * 1e15
let cf = imag(i(vicf)) / w * 1e15
let ci = imag(i(vici)) / w * 1e15
let cp = total - cs - cf - ci
let total_ff = total[4]
let cs_ff = cs[4]
let cf_ff = cf[4]
let ci_ff = ci[4]
let cp_ff = cp[4]
let cp_10k_ff = cp[0]
let cp_100k_ff = cp[2]
let cp_316k_ff = cp[3]
let cp_10meg_ff = cp[6]
let dev = abs(cp[3] - cp_ff)
let dev = max(dev, abs(cp[5] - cp_ff))
let dev = max(dev, abs(cp[6] - cp_ff))
let cp_spread_pct = 100 * dev / cp_ff
let inp_10k_pct = 100 * mag(v(inp)[0])
let inp_1meg_pct = 100 * mag(v(inp)[4])
echo "total_ff = $&total_ff"
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
echo "ci_ff = $&ci_ff"
echo "cp_ff = $&cp_ff"
echo "cp_10k_ff = $&cp_10k_ff"
echo "cp_100k_ff = $&cp_100k_ff"
echo "cp_316k_ff = $&cp_316k_ff"
echo "cp_10meg_ff = $&cp_10meg_ff"
echo "cp_spread_pct = $&cp_spread_pct"
echo "inp_10k_pct = $&inp_10k_pct"
echo "inp_1meg_pct = $&inp_1meg_pct"
.endc
.end
