pennon-ring low-frequency supply bench: a 20 mV peak, 20 kHz tone on VDD, the sidebands it makes on the ring
.include spice/pennon_ring.spice

* RUN PARAMETERS
* default codes
.param ftc=26 gtc=3 ten=1u rng=0
.param b5={floor(ftc/32)} b4={floor(ftc/16)-2*floor(ftc/32)} b3={floor(ftc/8)-2*floor(ftc/16)}
.param b2={floor(ftc/4)-2*floor(ftc/8)} b1={floor(ftc/2)-2*floor(ftc/4)} b0={ftc-2*floor(ftc/2)}
.param g1={floor(gtc/2)} g0={gtc-2*floor(gtc/2)}
* The post script reads one tone period at the end of the record. 70 us leaves 19 us for the
* start-up at slow; the long check runs tstop=620u.
.param ftone=20k tstop=70u
.csparam vddv={vdd} ftv={ftc} gtv={gtc} tstopv={tstop} ftonev={ftone} rngv={rng}
.csparam tstepv={2n*(1+3*rng)} tmaxv={10n*(1+3*rng)}

* SUPPLY WITH TONE
* the tone in series with the power-up ramp, into vdd through 1 Ohm
vsup vsrc vtn pwl(0 0 100n {vdd})
vtone vtn 0 sin(0 20m {ftone})
Rsup vsrc vdd 1

* REFERENCE AND PINS
Iref 0 iref 10u
Rref iref 0 10Meg
Ven end 0 pulse(0 {vdd} {ten} 5n 5n 1 2)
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
.save v(ph000) v(ph045) v(ph090) v(ph135) v(ph180) v(ph225) v(ph270) v(ph315) v(vdd) i(vsup)

.control
set num_threads=1
set noaskquit
* power-up from 0 V with no operating point, as in the ring bench
tran $&tstepv $&tstopv 0 $&tmaxv uic
linearize
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata supply_lf.txt v(ph000) v(ph045) v(ph090) v(ph135) v(ph180) v(ph225) v(ph270) v(ph315) i(vsup)
let tv = @rref[temp]
echo "codes ft=$&ftv gt=$&gtv temp=$&tv vdd=$&vddv rng=$&rngv ftone=$&ftonev run=supply_lf" > supply_lf.meta
.endc
.end
