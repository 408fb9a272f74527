pennon-ring mode run: the kick held off (its hold never lets go), no oscillation may appear

* SUPPLY, REFERENCE AND PINS
vsup vdd 0 pwl(0 0 100n {vdd})
Iref 0 iref 10u
Rref iref 0 10Meg
Ven end 0 pulse(0 {vdd} 1u 5n 5n 1 2)
Ren end en 1k
* default codes, ft = 26 and gt = 11
Vhi hi 0 pwl(0 0 100n {vdd})
Rf5 0 ft5 1k
Rf4 hi ft4 1k
Rf3 hi ft3 1k
Rf2 0 ft2 1k
Rf1 hi ft1 1k
Rf0 0 ft0 1k
Rg1 hi gt1 1k
Rg0 hi gt0 1k
* kick's rdy held low
Rhold 0 rdyk 1k

* MACRO
* The macro is built from its blocks as in spice/pennon_ring.spice, with the active kick's rdy on
* the bench's node rdyk.
Xcore vdd 0 ph000 ph180 ph045 ph225 ph090 ph270 ph135 ph315 vtail vtail3 vload vload3 vcmb vcmref rngi rngb pr_core
* range pin, 1 MHz
Vrng rngpin 0 0
Xbias vdd 0 iref en rngpin gt1 gt0 vtail vtail3 vload vload3 vcmb vcmref rngi rngb rdy pr_bias
Xt000 ph000 0 ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt045 ph045 0 ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt090 ph090 0 ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt135 ph135 0 ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt180 ph180 0 ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt225 ph225 0 ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt270 ph270 0 ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt315 ph315 0 ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xkick vdd 0 rdyk ph000 ph180 pr_kick
Xkd2 vdd 0 vdd ph045 ph225 pr_kick
Xkd3 vdd 0 vdd ph090 ph270 pr_kick
Xkd4 vdd 0 vdd ph135 ph315 pr_kick

* OUTPUT LOADS
C000 ph000 0 0.2p
C045 ph045 0 0.2p
C090 ph090 0 0.2p
C135 ph135 0 0.2p
C180 ph180 0 0.2p
C225 ph225 0 0.2p
C270 ph270 0 0.2p
C315 ph315 0 0.2p
.save v(ph000) v(ph045) v(ph090) v(ph135) v(ph180) v(ph225) v(ph270) v(ph315) i(vsup) v(rdy)

.control
set num_threads=1
set noaskquit
* power-up from 0 V with no operating point, as in the ring bench
tran 2n 26u 0 5n uic
meas tran rdy_up_us when v(rdy)=0.6 rise=1
linearize
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ring.txt v(ph000) v(ph045) v(ph090) v(ph135) v(ph180) v(ph225) v(ph270) v(ph315) i(vsup)
.endc
.end
