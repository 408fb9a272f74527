pennon-ring model bench: stage 2 characterised in place, the macro at default codes
.include spice/pennon_ring.spice
.param ftc=26 gtc=3 rng=0
.param b5={floor(ftc/32)} b4={floor(ftc/16)-2*floor(ftc/32)} b3={floor(ftc/8)-2*floor(ftc/16)}
.param b2={floor(ftc/4)-2*floor(ftc/8)} b1={floor(ftc/2)-2*floor(ftc/4)} b0={ftc-2*floor(ftc/2)}
.param g1={floor(gtc/2)} g0={gtc-2*floor(gtc/2)}
.csparam vddv={vdd}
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

* STAGE 2 PORTS
* Node 1 is held differentially, so the ring is open there and its common mode stays with
* stage 1's CMFB. Node 2 is held through Rout2, which is opened (1 TOhm) for the AC runs.
Vin2 ph000 ph180 dc 0 ac 0
Vout2 o2f ph225 dc 0
Rout2 ph045 o2f 1m
Iinj2 ph225 ph045 dc 0 ac 0

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=9

* DC: current into node 2 against its input and output
* The inner sweep runs downward: from -0.6 V up, its restart at each new input lost the operating
* point at ss_bcs on the extracted core.
dc Vout2 0.6 -0.6 -0.05 Vin2 -0.6 0.6 0.05
let v_in = v(ph000) - v(ph180)
let v_out = v(ph045) - v(ph225)
let i_node = i(Vout2)
wrdata model_dc.txt v_in v_out i_node

* AC: stage 2's transfer, node 2 free, at the array's end codes
alter Rout2 = 1e12
alter Vin2 acmag = 1
alter Vf5 dc = 0
alter Vf4 dc = 0
alter Vf3 dc = 0
alter Vf2 dc = 0
alter Vf1 dc = 0
alter Vf0 dc = 0
ac dec 40 100k 10meg
let h = (v(ph045) - v(ph225))/(v(ph000) - v(ph180))
wrdata model_ac_0.txt h
alter Vf5 dc = vddv
alter Vf4 dc = vddv
alter Vf3 dc = vddv
alter Vf2 dc = vddv
alter Vf1 dc = vddv
alter Vf0 dc = vddv
ac dec 40 100k 10meg
let h = (v(ph045) - v(ph225))/(v(ph000) - v(ph180))
wrdata model_ac_63.txt h

* NOISE AND OUTPUT IMPEDANCE AT DEFAULT CODES
alter Vf5 dc = 0
alter Vf4 dc = vddv
alter Vf3 dc = vddv
alter Vf2 dc = 0
alter Vf1 dc = vddv
alter Vf0 dc = 0
noise v(ph045, ph225) Vin2 dec 20 100k 10meg
setplot previous
let vn = onoise_spectrum
wrdata model_noise.txt vn
alter Vin2 acmag = 0
alter Iinj2 acmag = 1
ac dec 20 100k 10meg
let z = v(ph045) - v(ph225)
wrdata model_z.txt z
.endc
.end
