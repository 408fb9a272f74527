pennon-ring block bench: k and output resistance of one stage at one point of the box
.param g1=1 g0=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg
Ven enp 0 {vdd}
Ren enp en 1k
Vg1 g1p 0 {g1*vdd}
Rg1 g1p gt1 1k
Vg0 g0p 0 {g0*vdd}
Rg0 g0p gt0 1k
* range pin, 1 MHz
Vrng rngpin 0 0
Xb vdd 0 iref en rngpin gt1 gt0 vtail vtail3 vload vload3 vcmb vcmref rngi rngb rdy pr_bias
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

* OUTPUT TEST CURRENT
* off while k is measured
Itst outn outp dc 0 ac 0

.control
set num_threads=1
* Figures go to figures.txt because ngspice notes on stderr can split lines of the log.
echo "" > figures.txt
set noaskquit
foreach code 11 00
  if $code = 11
    alterparam g1=1
    alterparam g0=1
  else
    alterparam g1=0
    alterparam g0=0
  end
  reset

  * k from the differential input
  alter vsw ac = 1
  alter itst ac = 0
  ac lin 1 1k 1k
  let kk = mag(v(outp) - v(outn))
  echo "k_gt$code = $&kk" >> figures.txt

  * zout with the inputs held on vcmref
  alter vsw ac = 0
  alter itst ac = 1u
  ac lin 1 1k 1k
  let zz = mag(v(outp) - v(outn))/1u
  echo "zout_gt$code = $&zz" >> figures.txt

  * operating point at gt = 11
  if $code = 11
    op
    let rdr = v(xb.dr)
    let ocm = (v(outp) + v(outn))/2
    let vcm = v(vcmref)
    let vt = v(vtail)
    echo "rep_dr = $&rdr" >> figures.txt
    echo "out_cm = $&ocm" >> figures.txt
    echo "vcmref = $&vcm" >> figures.txt
    echo "vtail = $&vt" >> figures.txt
  end
  destroy all
end
.endc
.end
