pennon-ring ring bench: the whole macro at default codes, enable rising at 1 us
.include spice/pennon_ring.spice

* RUN PARAMETERS
* default codes
.param ftc=26 gtc=3 ten=1u
* range, 0 for 1 MHz and 1 for 250 kHz; the mode runs toggle it at trng
.param rng=0 trng=1
* en timing, for the mode runs that take en low pwen after its rise and high again at ten + peren
.param tren=5n pwen=1 peren=2 idle=1
* record length, four times as long at 250 kHz: start-up takes at most 10 us at default codes,
* which leaves the sustained check two spans of 5 us and more
.param tstop={30u*(1+3*rng)}
* With pull = 1 every output is pulled through 1 kOhm to prail (0, or 1 for vdd) until 0.9 us, so
* the mode runs can start from either rail.
.param tvdd=100n pull=0 prail=0
* code bits
.param b5={floor(ftc/32)} b4={floor(ftc/16)-2*floor(ftc/32)} b3={floor(ftc/8)-2*floor(ftc/16)}
.param b2={floor(ftc/4)-2*floor(ftc/8)} b1={floor(ftc/2)-2*floor(ftc/4)} b0={ftc-2*floor(ftc/2)}
.param g1={floor(gtc/2)} g0={gtc-2*floor(gtc/2)}
.csparam vddv={vdd} ftv={ftc} gtv={gtc} tstopv={tstop} idlev={idle} rngv={rng}
* print and maximum step from the period (1 us or 4 us). A hundredth of it for the maximum step
* halves the run time against a two-hundredth and moves f by 0.1% (tt, extracted).
* The range-change runs set tmaxp for the faster range.
.param tmaxp={10n*(1+3*rng)}
.csparam tstepv={2n*(1+3*rng)} tmaxv={tmaxp}

* SUPPLY AND RAIL PULLS
vsup vdd 0 pwl(0 0 {tvdd} {vdd})
Bp000 ph000 0 i = {pull} * (v(ph000) - {prail} * v(vdd)) / 1k * (time < 0.9u ? 1 : 0)
Bp045 ph045 0 i = {pull} * (v(ph045) - {prail} * v(vdd)) / 1k * (time < 0.9u ? 1 : 0)
Bp090 ph090 0 i = {pull} * (v(ph090) - {prail} * v(vdd)) / 1k * (time < 0.9u ? 1 : 0)
Bp135 ph135 0 i = {pull} * (v(ph135) - {prail} * v(vdd)) / 1k * (time < 0.9u ? 1 : 0)
Bp180 ph180 0 i = {pull} * (v(ph180) - {prail} * v(vdd)) / 1k * (time < 0.9u ? 1 : 0)
Bp225 ph225 0 i = {pull} * (v(ph225) - {prail} * v(vdd)) / 1k * (time < 0.9u ? 1 : 0)
Bp270 ph270 0 i = {pull} * (v(ph270) - {prail} * v(vdd)) / 1k * (time < 0.9u ? 1 : 0)
Bp315 ph315 0 i = {pull} * (v(ph315) - {prail} * v(vdd)) / 1k * (time < 0.9u ? 1 : 0)

* REFERENCE AND PINS
Iref 0 iref 10u
Rref iref 0 10Meg
Ven end 0 pulse(0 {vdd} {ten} {tren} 5n {pwen} {peren})
Ren end en 1k
* The code and range pins rise with the supply, as a register on the same vdd drives them: held
* at 1.2 V while vdd ramps from 0 V, a mismatch sample at slow (seed 5, ft = 4) stopped the run at
* 52 ns with 'timestep too small'.
Vrng rngd 0 pwl(0 0 {tvdd} {rng*vdd} {trng} {rng*vdd} {trng+5n} {(1-rng)*vdd})
Rrng rngd rng 1k
Vf5 f5d 0 pwl(0 0 {tvdd} {b5*vdd})
Vf4 f4d 0 pwl(0 0 {tvdd} {b4*vdd})
Vf3 f3d 0 pwl(0 0 {tvdd} {b3*vdd})
Vf2 f2d 0 pwl(0 0 {tvdd} {b2*vdd})
Vf1 f1d 0 pwl(0 0 {tvdd} {b1*vdd})
Vf0 f0d 0 pwl(0 0 {tvdd} {b0*vdd})
Vg1 g1d 0 pwl(0 0 {tvdd} {g1*vdd})
Vg0 g0d 0 pwl(0 0 {tvdd} {g0*vdd})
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
* The run is a power-up from 0 V with no operating point. At ss, -40 C the nodes that only leakage
* holds (trim bottom plates, the kick's shunt) leave ngspice's operating point singular.
tran $&tstepv $&tstopv 0 $&tmaxv uic
linearize
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ring.txt v(ph000) v(ph045) v(ph090) v(ph135) v(ph180) v(ph225) v(ph270) v(ph315) i(vsup)
let tv = @rref[temp]
echo "codes ft=$&ftv gt=$&gtv temp=$&tv vdd=$&vddv rng=$&rngv run=ring" > ring.meta

* DISABLED CURRENT
* Two more transients with en held low from power-up, at the run's range and at rng = 1
* (idle = 0 skips them for the trim). The servo's Cc and the nodes around it settle on leakage
* alone, in about 100 us at ff, 85 C, so the current is averaged over 190..200 us and printed only
* if it moved less than 1% (or 0.1 nA) since 140..150 us.
if idlev > 0.5
  alter @ven[pulse] = [ 0 0 1 5n 5n 1 2 ]
  tran 1u 200u 0 2u uic
  meas tran idis_a avg i(vsup) from=190u to=200u
  meas tran idis_early_a avg i(vsup) from=140u to=150u
  let idis_na = -idis_a*1e9
  let idis_move = abs(idis_a - idis_early_a)*1e9
  if idis_move < 0.01*idis_na + 0.1
    echo "idis_na = $&idis_na"
  else
    echo "idis: not settled, $&idis_move nA from 145 to 195 us"
  end
  * Vrng is a PWL source, so its dc value would not reach the transient.
  alter @vrng[pwl] = [ 0 $&vddv 1 $&vddv ]
  tran 1u 200u 0 2u uic
  meas tran idis1_a avg i(vsup) from=190u to=200u
  meas tran idis1_early_a avg i(vsup) from=140u to=150u
  let idis_rng1_na = -idis1_a*1e9
  let idis1_move = abs(idis1_a - idis1_early_a)*1e9
  if idis1_move < 0.01*idis_rng1_na + 0.1
    echo "idis_rng1_na = $&idis_rng1_na"
  else
    echo "idis_rng1: not settled, $&idis1_move nA from 145 to 195 us"
  end
end
.endc
.end
