pennon-ring block bench: noise of one stage by device, in ring loading, servo closed
.param gtc=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg
Ven enp 0 {vdd}
Ren enp en 1k
Vrng rngp 0 0
Rrng rngp rng 1k
Vg1 g1p 0 {floor(gtc/2)*vdd}
Rg1 g1p gt1 1k
Vg0 g0p 0 {(gtc-2*floor(gtc/2))*vdd}
Rg0 g0p gt0 1k
Xb vdd 0 iref en rng gt1 gt0 vtail vtail3 vload vload3 vcmb vcmref rngi rngb rdy pr_bias

* DUT
* inputs held at vcmref, the ring's common mode, with the noise analysis's source on inp
Vin inp vcmref dc 0 ac 1
Vinn inn vcmref dc 0
Xs vdd 0 inp inn outp outn vtail vtail3 vload vload3 vcmb vcmref rngi rngb pr_stage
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
* The band is 20 kHz about 1 MHz, so each device's integrated output noise over the band gives
* its density at the ring's frequency. Without KLU: it breaks .noise.
noise v(outp, outn) Vin lin 3 0.99meg 1.01meg 1
setplot noise2
print all
.endc
.end
