loop bench example: a two-pole amplifier of bench elements in a capacitor loop, Tian's probe at its output
* The convention of orctile.measure.loop (its docstring): probe Vprobe X Y and Iprobe into X, four cases by alterparam
* and reset, an op and two AC runs per case written to loop_CASE_{op,vinj,iinj}.txt. VDD comes from signoff's header
* (.param vdd); the test puts it there. Phase networks: int is C_F + C_I across the amplifier with C_S from the summing
* node (feedback 0.5), hold is C_I alone with the summing node's parasitic (feedback 0.69, design review LR1).
.param hold=0 cl_pf=0
.param cfb={hold ? 1.1p : 1.5p}
.param cs={hold ? 0.5p : 1.5p}

* two gain stages, each a VCCS into an RC to VREF: A0 = 1e4 x 10, poles 1/(2 pi R1 C1) and at the output
.subckt amp2 inp inn out ref
G1 ref n1 inp inn 100u
R1 n1 ref 100meg
C1 n1 ref 10p
G2 ref out n1 ref 5m
R2 out ref 2k
C2 out ref 1p
.ends

Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Xamp vref sum x vref amp2
Vprobe x y DC 0 AC 0
Iprobe 0 x DC 0 AC 0
Cfb y sum {cfb}
Cs sum 0 {cs}
* bench-only DC path from the output to the summing node: a large resistor, never an inductor (LR2)
Rdc y sum 1e12
Cload y 0 {cl_pf*1p}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach hold 0 1
  foreach load 0 5
    alterparam hold = $hold
    alterparam cl_pf = $load
    reset
    if $hold = 1
      set phase = hold
    else
      set phase = int
    end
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
