broken-loop check of two_pole_loop.sp: the same loop opened at the probe, Y driven, X loaded by a copy of what Y drives
* T = -v(X)/v(Y) at each case, written to loop_CASE_open.txt (frequency, v(x), v(y)); the amplifier, networks and
* cases are those of two_pole_loop.sp. VDD comes from the header (.param vdd), as there.
.param hold=0 cl_pf=0
.param cfb={hold ? 1.1p : 1.5p}
.param cs={hold ? 0.5p : 1.5p}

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
* the loop opened at the probe: Y driven from a source at VREF
Vdrive y 0 DC {vdd/2} AC 1
Cfb y sum {cfb}
Cs sum 0 {cs}
Rdc y sum 1e12
Cload y 0 {cl_pf*1p}
* the loading kept: X drives a copy of Y's network and load, whose summing node drives nothing
Cfb_copy x sum_copy {cfb}
Cs_copy sum_copy 0 {cs}
Rdc_copy x sum_copy 1e12
Cload_copy x 0 {cl_pf*1p}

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
    ac dec 20 1 10G
    wrdata loop_{$case}_open.txt v(x) v(y)
  end
end
.endc
.end
