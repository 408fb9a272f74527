pennon-ring design run: the differential DC transfer curve of one stage, servo closed, gt = 11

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
* inputs on vcmref +- vsw/2, a MIM standing in for the trim array
Vsw vsw 0 dc 0
Eip inp vcmref vsw 0 0.5
Ein inn vcmref vsw 0 -0.5
Xdut vdd 0 inp inn outp outn vtail vtail3 vload vload3 vcmb vcmref rngi rngb pr_stage
Xnx vdd 0 outp outn nxp nxn vtail vtail3 vload vload3 vcmb vcmref rngi rngb pr_stage
Clp outp 0 0.2p
Cln outn 0 0.2p
XCtp outp 0 cap_cmim w=26.6u l=26.6u
XCtn outn 0 cap_cmim w=26.6u l=26.6u

.control
set num_threads=1
set noaskquit
dc vsw -0.6 0.6 0.002
let vo = v(outp) - v(outn)
let vi = v(vsw)
let g = deriv(vo)/deriv(vi)
let cm = (v(outp) + v(outn))/2
meas dc k0 find g at=0
let ratio = vo/(vi + 1e-9)
meas dc vout_max_v find vo at=0.6

* KNEES
let rel = ratio/k0
meas dc knee_1pct_v when rel=0.99 cross=last
meas dc knee_10pct_v when rel=0.90 cross=last
let ghalf = g/k0
meas dc slope_half_v when ghalf=0.5 cross=last

* CM SHIFT
meas dc cm0 find cm at=0
meas dc cm4 find cm at=0.4
let cm_shift_mv = (cm4 - cm0)*1000
echo "cm_shift_mv = $&cm_shift_mv"
wrdata stage_dc.txt vo g
.endc
.end
