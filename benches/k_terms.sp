pennon-ring block bench: the terms of k at one point of the box

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg
Ven enp 0 {vdd}
Ren enp en 1k
* range pin, 1 MHz
Vrng rngpin 0 0
Xb vdd 0 iref en rngpin vdd vdd vtail vtail3 vload vload3 vcmb vcmref rngi rngb rdy pr_bias
* DUT IN RING LOADING
Vsw vsw 0 dc 0 ac 1
Eip inp vcmref vsw 0 0.5
Ein inn vcmref vsw 0 -0.5
Xdut vdd 0 inp inn outp outn vtail vtail3 vload vload3 vcmb vcmref rngi rngb pr_stage
Xnx vdd 0 outp outn nxp nxn vtail vtail3 vload vload3 vcmb vcmref rngi rngb pr_stage
Clp outp 0 0.2p
Cln outn 0 0.2p
XCtp outp 0 cap_cmim w=26.6u l=26.6u
XCtn outn 0 cap_cmim w=26.6u l=26.6u
Cnp nxp 0 1.26p
Cnn nxn 0 1.26p

* COPIES OF THE NODES
* The probes below sit on voltage copies of the servo's and the stage's nodes, so they load only
* gates and leave the operating point alone.
Era ra 0 xb.ra 0 1
Erb rb 0 xb.rb 0 1
Edr dr 0 xb.dr 0 1
Evu vu 0 xb.vu 0 1
Exm xmc 0 xb.xmc 0 1
Enc rbc 0 xb.rbc 0 1
Bcm cmx 0 v = (v(outp) + v(outn))/2

* PROBE TRANSCONDUCTORS
* replica at its Vx, drains at dr
Vdla drla dr 0
Vdlb drlb dr 0
Xpl 0 ra rb drla drlb vtail vtail pr_gm
* small signal at zero input, drains at dr
Vac vac 0 dc 0 ac 1
Eqa qa vcmref vac 0 0.5
Eqb qb vcmref vac 0 -0.5
Vdda drda dr 0
Vddb drdb dr 0
Xpd 0 qa qb drda drdb vtail vtail pr_gm
* small signal at zero input, drains at the stage's output CM
Vdca drca cmx 0
Vdcb drcb cmx 0
Xpc 0 qa qb drca drcb vtail vtail pr_gm

* SINK COPIES
* n as two units at rbc, m as five units and both bits at xmc
Vsn rbs rbc 0
XMn rbs vu sn 0 sg13_lv_nmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRn sn 0 0 rhigh w=2.5u l=195u b=0
Vsm xms xmc 0
XMm xms vu sm 0 sg13_lv_nmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRm sm 0 0 rhigh w=2.5u l=195u b=0
Vs1 xm1 xmc 0
XMb1 xm1 vu sb1 0 sg13_lv_nmos w=3.113u l=8u ng=1 ad=1.058p as=1.058p pd=6.906u ps=6.906u
XRb1 sb1 0 0 rhigh w=1.5u l=301.4u b=0
Vs0 xm0 xmc 0
XMb0 xm0 vu sb0 0 sg13_lv_nmos w=1.666u l=8u ng=1 ad=0.5664p as=0.5664p pd=4.012u ps=4.012u
XRb0 sb0 0 0 rhigh w=1u l=375.5u b=0

* RESISTOR COPIES
* the loss resistor and Ra, 1 uA each
Ir 0 nr 1u
XRr1 nr nrm 0 rsil w=0.5u l=1274u b=0
XRr2 nrm 0 0 rhigh w=2.5u l=40.7u b=0
Ia 0 na 1u
XRa1 na na1 0 rsil w=0.5u l=1050.5u b=0
XRa2 na1 na2 0 rhigh w=5u l=72.23u b=0
XRa3 na2 na3 0 rsil w=0.5u l=1050.5u b=0
XRa4 na3 0 0 rhigh w=5u l=72.23u b=0

.control
set num_threads=1
echo "" > figures.txt
set noaskquit

* LARGE SIGNAL
* mn is m/n as currents, mirror is 2i/(m*Iu) and ratio is R/Ra.
op
let vx = v(ra) - v(rb)
let gml = abs(i(vdlb) - i(vdla))/vx
let in = 2*i(vsn)
let im = 5*i(vsm) + i(vs1) + i(vs0)
let rr = v(nr)/1u
let ra = v(na)/1u
let mn = abs(im/in)
let mirror = gml*vx/abs(im)
let ratio = rr/ra
let rep_dr = v(dr)
let out_cm = v(cmx)
echo "vx = $&vx" >> figures.txt
echo "mn = $&mn" >> figures.txt
echo "mirror = $&mirror" >> figures.txt
echo "ratio = $&ratio" >> figures.txt
echo "rep_dr = $&rep_dr" >> figures.txt
echo "out_cm = $&out_cm" >> figures.txt
echo "gml = $&gml" >> figures.txt

* SMALL SIGNAL
* comp is Gm over Gm(Vx), drain is Gm at the stage's output CM over Gm at dr, and out is k over Gm*R.
ac lin 1 1k 1k
let kk = mag(v(outp) - v(outn))
let gmd = mag(i(vddb) - i(vdda))
let gmc = mag(i(vdcb) - i(vdca))
let comp = gmd/op1.gml
let drain = gmc/gmd
let out = kk/(gmc*op1.rr)
let prod = op1.mn*op1.mirror*op1.ratio*comp*drain*out
echo "comp = $&comp" >> figures.txt
echo "drain = $&drain" >> figures.txt
echo "out = $&out" >> figures.txt
echo "k = $&kk" >> figures.txt
echo "k_product = $&prod" >> figures.txt
.endc
.end
