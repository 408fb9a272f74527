pennon-ring design run: one stage's common-mode transfer, output CM against input CM, servo closed

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg
Ven enp 0 {vdd}
Ren enp en 1k
Vg1 g1p 0 {vdd}
Rg1 g1p gt1 1k
Vg0 g0p 0 {vdd}
Rg0 g0p gt0 1k
* range pin, 1 MHz
Vrng rngpin 0 0
Xb vdd 0 iref en rngpin gt1 gt0 vtail vtail3 vload vload3 vcmb vcmref rngi rngb rdy pr_bias
* DUT IN RING LOADING
Vcm icm 0 dc 0.7
Xdut vdd 0 icm icm outp outn vtail vtail3 vload vload3 vcmb vcmref rngi rngb pr_stage
Xnx vdd 0 outp outn nxp nxn vtail vtail3 vload vload3 vcmb vcmref rngi rngb pr_stage
Clp outp 0 0.2p
Cln outn 0 0.2p
XCtp outp 0 cap_cmim w=26.6u l=26.6u
XCtn outn 0 cap_cmim w=26.6u l=26.6u

.control
set num_threads=1
set noaskquit
op
let vr = v(vcmref)
set vrv = "$&vr"
echo "vcmref_v = $&vr"
let vtop = v(vdd) - 0.1
set vtv = "$&vtop"

* CM SWEEP
* The crossover swaps p and n only, so the ring's CM loop gain is the fourth power of this slope. A
* slope steeper than -1 lets the ring's common mode latch.
dc vcm 0.3 $vtv 0.005
let cmo = (v(outp) + v(outn))/2
let s = deriv(cmo)
meas dc cm_slope_ref find s at=$vrv
meas dc cm_slope_worst min s
meas dc cm_out_lo_v find cmo at=0.3
meas dc cm_out_hi_v find cmo at=$vtv
.endc
.end
