loop: Tian's probe at opamp_miller's output in the integrator's two phase networks, VOUT loads 0 and 5 pF
* Architecture section 6 (loop bench); design review DR3, LR1, LR2, SR1. The probe, the four cases and the files follow
* the convention of orctile.measure.loop (its docstring), the post script that prints the margins.
* Networks ("Switched Capacitor Integrator Design and Simulations", section "Analysis of the SC Integrator"; unit
* counts of docs/sizing.md), built from the cap_array, tgate and tgate_sum cells (XS2 and XS7, the summing-side pair):
*   int (phi-bar): C_S (CS + CSF + CT2, 10 units at trim code 4) from V2 = VREF through two on switches (XS1, XS2) to the
*     summing node; C_F across the op-amp through a switch on each plate (XS7 top plate to the summing node, XS5 bottom
*     plate to the output) and C_I across it directly; C_C on INP.
*   hold (phi): C_I alone across the op-amp (LR1); C_F off the summing node with both plates on VREF (XS8, XS6; XS8 at
*     tgate_sum's size, as the integrator's XSFTREF, docs/psrr.md), so it holds no charge when the next integration
*     starts (the reference's C_F (0 - 0) in t1; design review IR2); C_S off the summing node (XS2 off), its plates
*     on VREF and V1 = VREF through XS3 and XS4. The summing node keeps the op-amp's input, C_S's and C_F's off
*     switches and the top plates' wiring.
* Trim bits 0 and 1 (CT0, CT1) are 0 at code 4: top plate with C_S, bottom plate on VREF. Dummies (DUM) on VSS.
* DC path (DR3, LR2): bench-only resistors of 100 MOhm from the output to the summing node and from INP to VREF, never
* an inductor; with C_F + C_I = 1.5 pF the first puts a zero near 1 kHz, over three decades under the crossover, and
* junction leakage of the switches through it moves the output by tens of mV at 125 C at most (window VREF +-0.1 V).
* Lines between "network begin" and "network end" are the feedback network and the VOUT load; tests copy them.
.param hold=0 cl_pf=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 10u
Vref vref 0 {vdd/2}
* switch drives: phi-bar switches (gate phib, complement phibn) on in int, phi switches (phi, phin) on in hold
Vphib phib 0 {hold ? 0 : vdd}
Vphibn phibn 0 {hold ? vdd : 0}
Vphi phi 0 {hold ? vdd : 0}
Vphin phin 0 {hold ? 0 : vdd}
Xop inp sum x vdd vss ibias opamp_miller
Vprobe x y DC 0 AC 0
Iprobe 0 x DC 0 AC 0
* network begin
Vv1 v1 vref 0
Vv2 v2 vref 0
XS1 v2 cs_bot phib phibn vdd vss tgate
XS4 v1 cs_bot phi phin vdd vss tgate
XS2 cs_top sum phib phibn vdd vss tgate_sum
XS3 cs_top vref phi phin vdd vss tgate
XS7 cf_top sum phib phibn vdd vss tgate_sum
XS8 cf_top vref phi phin vdd vss tgate_sum
XS5 cf_bot y phib phibn vdd vss tgate
XS6 cf_bot vref phi phin vdd vss tgate
Xcap cs_top cs_bot cf_top cf_bot sum y inp vref cs_top cs_bot cs_top vref cs_top vref cs_top cs_bot vss cap_array
Rdc y sum 100meg
Rinp inp vref 100meg
Cload y 0 {cl_pf*1p}
* network end
* The top's wiring on SUM, INP and VOUT beyond these cells' own (design review DR3): bench capacitors from the named
* `signoff extract` run that benches/wiring.spice names (make wiring, orctile.measure.wiring); the pairs' couplings
* between their nets, the rest to ground. Outside the network lines, which tests copy without them.
.include $ROOT/benches/wiring.spice
Cwsum sum 0 {cw_sum_gnd}
Cwinp inp 0 {cw_inp_gnd}
Cwout y 0 {cw_vout_gnd}
Cwsumout sum y {cw_sum_vout}
Cwinpsum inp sum {cw_inp_sum}
Cwinpout inp y {cw_inp_vout}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* each case sets the switch drives and the load with alter, on the circuit as loaded: alterparam and reset parsed the
* kit's libraries again for each case, 1.3 of 3.5 s a run, for the same margins to the last digit
let vdd_v = @vdd[dc]
foreach hold 0 1
  foreach load 0 5
    if $hold = 1
      set phase = hold
      alter @vphib[dc] = 0
      alter @vphibn[dc] = vdd_v
      alter @vphi[dc] = vdd_v
      alter @vphin[dc] = 0
    else
      set phase = int
      alter @vphib[dc] = vdd_v
      alter @vphibn[dc] = 0
      alter @vphi[dc] = 0
      alter @vphin[dc] = vdd_v
    end
    let cl = $load * 1e-12
    alter @cload[capacitance] = cl
    set case = {$phase}_{$load}p
    op
    print v(x) v(vref) v(vdd) > loop_{$case}_op.txt
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 20 1 10G
    wrdata loop_{$case}_vinj.txt v(x) v(y) i(vprobe)
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 20 1 10G
    wrdata loop_{$case}_iinj.txt v(x) v(y) i(vprobe)
  end
end
.endc
.end
