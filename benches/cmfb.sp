pennon-ring cmfb bench: loop gain and phase margin of one stage's common-mode feedback
.include spice/pr_stage.spice
.include build/brk/pr_stage_brk.spice

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
Iref 0 iref 10u
Rref iref 0 10Meg
Ven en 0 {vdd}
Vg1 gt1 0 {vdd}
Vg0 gt0 0 {vdd}
* range pin, 1 MHz
Vrng rngpin 0 0
Xbias vdd 0 iref en rngpin gt1 gt0 vtail vtail3 vload vload3 vcmb vcmref rngi rngb rdy pr_bias
* STAGES IN RING LOADING
* The stage before is fed at vcmref, so the DUT's inputs sit where the ring puts them.
Xprev vdd 0 vcmref vcmref ip in vtail vtail3 vload vload3 vcmb vcmref rngi rngb pr_stage
Xdut vdd 0 ip in op on vtail vtail3 vload vload3 vcmb vcmref rngi rngb cmo cmb pr_stage_brk
Xnext vdd 0 op on np nn vtail vtail3 vload vload3 vcmb vcmref rngi rngb pr_stage
* trim arrays at the default code 26, 0.2 pF on every output
Xtp op 0 0 vdd vdd 0 vdd 0 pr_trim
Xtn on 0 0 vdd vdd 0 vdd 0 pr_trim
Cp op 0 0.2p
Cn on 0 0.2p
Xtnp np 0 0 vdd vdd 0 vdd 0 pr_trim
Xtnn nn 0 0 vdd vdd 0 vdd 0 pr_trim
Cnp np 0 0.2p
Cnn nn 0 0.2p

* LOOP BREAK
* The CM loop is cut at the share devices' gates. 1 GH closes it at DC and 1 F injects the test
* signal.
Lbrk cmo cmb 1G
Cinj cmb inj 1
Vinj inj 0 dc 0 ac 1

.control
set num_threads=1
set noaskquit
op
let vcm_out = (v(op)+v(on))/2
print vcm_out v(vcmref) v(cmo)

* LOOP GAIN
ac dec 40 1k 1G
let t = -v(cmo)/v(cmb)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dc_gain_db find tdb at=1k
meas ac ugf_hz when tdb=0 cross=1
meas ac ph_ugf find tph when tdb=0 cross=1
* The unwrapped phase can start a turn away, so it is taken modulo 360 into (-360, 0].
let pm_deg = 180 + ph_ugf - 360*ceil(ph_ugf/360)
print pm_deg
.endc
.end
