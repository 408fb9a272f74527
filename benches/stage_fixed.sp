pennon-ring design run: k of one stage over temperature, servo closed against a fixed tail current
Vdd vdd 0 {vdd}

* SERVO CLOSED
Iref vdd iref 10u
Rref vdd iref 10meg
Ven enp 0 {vdd}
Ren enp en 1k
Vg1 g1p 0 {vdd}
Rg1 g1p gt1 1k
Vg0 g0p 0 {vdd}
Rg0 g0p gt0 1k
* range pin, 1 MHz
Vrng rngpin 0 0
Xb vdd 0 iref en rngpin gt1 gt0 vtail vtail3 vload vload3 vcmb vcmref rngi rngb rdy pr_bias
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

* FIXED TAIL CURRENT
* A diode-connected tail unit takes ifx, and an ideal buffer forces its gate onto the vtail pin of a
* second pr_bias, so the loads and the CMFB tail follow the fixed tail as they follow the servo.
Irefb vdd irefb 10u
Rrefb vdd irefb 10meg
Renb enp enb 1k
Rg1b g1p gt1b 1k
Rg0b g0p gt0b 1k
Xbb vdd 0 irefb enb rngpin gt1b gt0b vtailb vtailb3 vloadb vloadb3 vcmbb vcmrefb rngi rngb rdyb pr_bias
Ifx vdd vf 8u
XMfx vf vf 0 0 sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Efx vtailb 0 vf 0 1
Eipb inpb vcmrefb vsw 0 0.5
Einb innb vcmrefb vsw 0 -0.5
Xdutb vdd 0 inpb innb outpb outnb vtailb vtailb3 vloadb vloadb3 vcmbb vcmrefb rngi rngb pr_stage
Xnxb vdd 0 outpb outnb nxpb nxnb vtailb vtailb3 vloadb vloadb3 vcmbb vcmrefb rngi rngb pr_stage
Clpb outpb 0 0.2p
Clnb outnb 0 0.2p
XCtpb outpb 0 cap_cmim w=26.6u l=26.6u
XCtnb outnb 0 cap_cmim w=26.6u l=26.6u
Cnpb nxpb 0 1.26p
Cnnb nxnb 0 1.26p

.control
set num_threads=1
set noaskquit
option temp=27
op
let vt27 = v(vtail)
set vtv = "$&vt27"

* ifx found at 27 C, where its diode voltage equals the servo's vtail
dc ifx 2u 20u 0.01u
meas dc ifix when v(vf)=$vtv
set ifv = "$&ifix"
echo "ifix = $ifv"
alter ifx dc = $ifv

* k AT -40, 27 AND 85 C
foreach t -40 27 85
  option temp=$t
  set lab = $t
  if $t < 0
    set lab = m40
  end
  ac lin 1 1k 1k
  let ka = mag(v(outp)-v(outn))
  let kb = mag(v(outpb)-v(outnb))
  echo "k_servo_$lab = $&ka"
  echo "k_fixed_$lab = $&kb"
  destroy all
end
.endc
.end
