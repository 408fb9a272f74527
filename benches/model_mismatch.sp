pennon-ring model mismatch bench: the transfers of stages 2, 3 and 4, node 1 held
.include spice/pennon_ring.spice
.param ftc=26 gtc=3 rng=0
.param b5={floor(ftc/32)} b4={floor(ftc/16)-2*floor(ftc/32)} b3={floor(ftc/8)-2*floor(ftc/16)}
.param b2={floor(ftc/4)-2*floor(ftc/8)} b1={floor(ftc/2)-2*floor(ftc/4)} b0={ftc-2*floor(ftc/2)}
.param g1={floor(gtc/2)} g0={gtc-2*floor(gtc/2)}
vsup vdd 0 {vdd}
Iref 0 iref 10u
Rref iref 0 10Meg
Ven end 0 {vdd}
Ren end en 1k
Vrng rngd 0 {rng*vdd}
Rrng rngd rng 1k
Vf5 f5d 0 {b5*vdd}
Vf4 f4d 0 {b4*vdd}
Vf3 f3d 0 {b3*vdd}
Vf2 f2d 0 {b2*vdd}
Vf1 f1d 0 {b1*vdd}
Vf0 f0d 0 {b0*vdd}
Vg1 g1d 0 {g1*vdd}
Vg0 g0d 0 {g0*vdd}
Rf5 f5d ft5 1k
Rf4 f4d ft4 1k
Rf3 f3d ft3 1k
Rf2 f2d ft2 1k
Rf1 f1d ft1 1k
Rf0 f0d ft0 1k
Rg1 g1d gt1 1k
Rg0 g0d gt0 1k
Xdut vdd 0 iref en rng ft5 ft4 ft3 ft2 ft1 ft0 gt1 gt0 ph000 ph045 ph090 ph135 ph180 ph225 ph270 ph315 pennon_ring
C000 ph000 0 0.2p
C045 ph045 0 0.2p
C090 ph090 0 0.2p
C135 ph135 0 0.2p
C180 ph180 0 0.2p
C225 ph225 0 0.2p
C270 ph270 0 0.2p
C315 ph315 0 0.2p

* NODE 1 HELD
* The source holds node 1 differentially, so the ring is open there and its common mode stays
* with stage 1's CMFB. Nodes 2, 3 and 4 are free: each stage is loaded by the next, as in the ring.
Vin1 ph000 ph180 dc 0 ac 1

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=9
ac dec 40 1k 10meg
let h2 = (v(ph045) - v(ph225))/(v(ph000) - v(ph180))
let h3 = (v(ph090) - v(ph270))/(v(ph045) - v(ph225))
let h4 = (v(ph135) - v(ph315))/(v(ph090) - v(ph270))
wrdata model_mismatch.txt h2 h3 h4
.endc
.end
