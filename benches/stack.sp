pennon-ring design run: the stack at peak swing, default codes, gt = 11
.include spice/pennon_ring.spice

* SUPPLY, REFERENCE AND PINS
vsup vdd 0 pwl(0 0 100n {vdd})
Iref 0 iref 10u
Rref iref 0 10Meg
* range
.param rng=0
Ven end 0 pulse(0 {vdd} 1u 5n 5n 1 2)
Ren end en 1k
Vrng rngd 0 {rng*vdd}
Rrng rngd rng 1k
Vhi hi 0 pwl(0 0 100n {vdd})
* default codes, ft = 26 and gt = 11
Rf5 0 ft5 1k
Rf4 hi ft4 1k
Rf3 hi ft3 1k
Rf2 0 ft2 1k
Rf1 hi ft1 1k
Rf0 0 ft0 1k
Rg1 hi gt1 1k
Rg0 hi gt0 1k

* MACRO AND OUTPUT LOADS
Xdut vdd 0 iref en rng ft5 ft4 ft3 ft2 ft1 ft0 gt1 gt0 ph000 ph045 ph090 ph135 ph180 ph225 ph270 ph315 pennon_ring
C000 ph000 0 0.2p
C045 ph045 0 0.2p
C090 ph090 0 0.2p
C135 ph135 0 0.2p
C180 ph180 0 0.2p
C225 ph225 0 0.2p
C270 ph270 0 0.2p
C315 ph315 0 0.2p
.save v(vdd) v(ph000) v(ph180) v(xdut.xcore.xs1.xgm.sp) v(xdut.xcore.xs1.xgm.sn)

.control
set num_threads=1
set noaskquit
tran 2n 25u 0 5n uic

* STAGE 1 HEADROOM IN STEADY OSCILLATION
let sp = v(xdut.xcore.xs1.xgm.sp)
let sn = v(xdut.xcore.xs1.xgm.sn)
let tmin = min(sp, sn)
let vsdp = v(vdd) - v(ph000)
let vsdn = v(vdd) - v(ph180)
let lmin = min(vsdp, vsdn)
* ph000 (o1p) is the drain of the inn device on sn, ph180 (o1n) that of the inp device on sp
let vdp = v(ph000) - sn
let vdn = v(ph180) - sp
let pmin = min(vdp, vdn)
let omax = max(v(ph000), v(ph180))
meas tran tail_vds_min_v min tmin from=15u to=25u
meas tran load_vsd_min_v min lmin from=15u to=25u
meas tran pair_vds_min_v min pmin from=15u to=25u
meas tran out_max_v max omax from=15u to=25u
.endc
.end
