pennon-ring block bench: k of one stage in ring loading, servo closed, every gain code
.param g1=1 g0=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg
Ven enp 0 {vdd}
Ren enp en 1k
Vg1 g1p 0 {g1*vdd}
Rg1 g1p gt1 1k
Vg0 g0p 0 {g0*vdd}
Rg0 g0p gt0 1k
* range pin, 1 MHz
Vrng rngpin 0 0
Xb vdd 0 iref en rngpin gt1 gt0 vtail vtail3 vload vload3 vcmb vcmref rngi rngb rdy pr_bias
* DUT
* inputs on vcmref +- vsw/2
Vsw vsw 0 dc 0 ac 1
Eip inp vcmref vsw 0 0.5
Ein inn vcmref vsw 0 -0.5
Xdut vdd 0 inp inn outp outn vtail vtail3 vload vload3 vcmb vcmref rngi rngb pr_stage
* ring loading, with a MIM standing in for the trim array
Xnx vdd 0 outp outn nxp nxn vtail vtail3 vload vload3 vcmb vcmref rngi rngb pr_stage
Clp outp 0 0.2p
Cln outn 0 0.2p
XCtp outp 0 cap_cmim w=26.6u l=26.6u
XCtn outn 0 cap_cmim w=26.6u l=26.6u
Cnp nxp 0 1.26p
Cnn nxn 0 1.26p

.control
set num_threads=1
set noaskquit

* k AT EVERY GAIN CODE
foreach code 11 10 01 00
  if $code = 11
    alterparam g1=1
    alterparam g0=1
  end
  if $code = 10
    alterparam g1=1
    alterparam g0=0
  end
  if $code = 01
    alterparam g1=0
    alterparam g0=1
  end
  if $code = 00
    alterparam g1=0
    alterparam g0=0
  end
  reset
  ac lin 1 1k 1k
  let kk = mag(v(outp) - v(outn))
  let ph = 180/pi*cph(v(outp) - v(outn))
  let k1 = kk
  let p1 = ph
  echo "k_gt$code = $&k1"
  echo "phase_1khz_gt$code = $&p1"
  destroy all
end

* DC TRANSFER AT gt = 11
* kdc_comp_gt11 is vout/vin at 0.2 V in over the small-signal k
alterparam g1=1
alterparam g0=1
reset
dc vsw -0.3 0.3 0.005
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let g = deriv(vo)/deriv(vi)
meas dc kdc_gt11 find g at=0
meas dc vo_p find vo at=0.1
meas dc vo_m find vo at=-0.1
let kdc_comp_gt11 = (vo_p - vo_m)/0.2/kdc_gt11
echo "kdc_comp_gt11 = $&kdc_comp_gt11"

* OPERATING POINT
op
let vcm = v(vcmref)
echo "vcmref = $&vcm"
let vt = v(vtail)
echo "vtail = $&vt"
let ocm = (v(outp)+v(outn))/2
echo "out_cm = $&ocm"
.endc
.end
