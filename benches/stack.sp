pennon-ring design run: the stack at peak swing (design-review R2), default codes, gt = 11
* The whole macro as in benches/ring.sp (power-up at t = 0, en at 1 us, pins through 1 kOhm,
* 0.2 pF on every output). Over 15..25 us, in steady oscillation, it prints the least Vds of
* stage 1's two tails (the sources of its pair), the least Vsd of its loads (vdd less the
* highest output), the least Vds of its pair devices, and the highest output.
* Figures: tail_vds_min_v, load_vsd_min_v, pair_vds_min_v, out_max_v. Run at slow (ss, -40 C,
* 1.08 V), the binding corner: `make stack CORNER=slow`.
.include spice/pennon_ring.spice
vsup vdd 0 pwl(0 0 100n {vdd})
Iref 0 iref 10u
Rref iref 0 10Meg
Ven end 0 pulse(0 {vdd} 1u 5n 5n 1 2)
Ren end en 1k
Vhi hi 0 pwl(0 0 100n {vdd})
* default codes: ft = 26 (011010), gt = 11
Rf5 0 ft5 1k
Rf4 hi ft4 1k
Rf3 hi ft3 1k
Rf2 0 ft2 1k
Rf1 hi ft1 1k
Rf0 0 ft0 1k
Rg1 hi gt1 1k
Rg0 hi gt0 1k
Xdut vdd 0 iref en ft5 ft4 ft3 ft2 ft1 ft0 gt1 gt0 ph000 ph045 ph090 ph135 ph180 ph225 ph270 ph315 pennon_ring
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
set noaskquit
tran 2n 25u 0 5n uic
let sp = v(xdut.xcore.xs1.xgm.sp)
let sn = v(xdut.xcore.xs1.xgm.sn)
let tmin = min(sp, sn)
let vsdp = v(vdd) - v(ph000)
let vsdn = v(vdd) - v(ph180)
let lmin = min(vsdp, vsdn)
* ph000 (o1p) is the drain of the inn device, whose source is sn; ph180 (o1n) of inp's, on sp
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
