pennon-ring stability bench: loop gain and phase margin of the replica servo in pr_bias
* pr_bias_brk is pr_bias with the replica's tail gates (Xrep's vtail pin) on a port of their own,
* driven here from vtb.
.include build/brk/pr_bias_brk.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg
Ven enp 0 {vdd}
Ren enp en 1k
Vg1 g1p 0 {vdd}
Rg1 g1p gt1 1k
Vg0 g0p 0 {vdd}
Rg0 g0p gt0 1k
Xb vdd 0 iref en gt1 gt0 vtail vload vcmb vcmref rdy vtb pr_bias_brk

* LOOP BREAK
* The large L closes the loop at DC, so the operating point is the real one, and the large C feeds
* the test signal into vtb.
Lbrk vtail vtb 1e9
Cbrk xac vtb 1
Vac xac 0 dc 0 ac 1
* A dummy pr_gm puts the replica's two tail gates back on vtail, so the vtail pole is the real one.
Xdum 0 vcmref vcmref vdd vdd vtail pr_gm

* CORE LOAD
Xc vdd 0 o1p o1n o2p o2n o3p o3n o4p o4n vtail vload vcmb vcmref pr_core
C1 o1p 0 0.2p
C2 o1n 0 0.2p
C3 o2p 0 0.2p
C4 o2n 0 0.2p
C5 o3p 0 0.2p
C6 o3n 0 0.2p
C7 o4p 0 0.2p
C8 o4n 0 0.2p

.control
set noaskquit
ac dec 20 1 1g
* negative feedback, so T > 0 at DC
let t = -v(vtail)/v(vtb)
let tmag = db(t)
let tph = 180/pi*cph(t)
meas ac t0_db find tmag at=10
meas ac ugf_hz when tmag=0 fall=1
meas ac ph_ugf find tph when tmag=0 fall=1
* The unwrapped phase can start a turn away, so it is taken modulo 360 into (-360, 0].
let pm_deg = 180 + ph_ugf - 360*ceil(ph_ugf/360)
echo "pm_deg = $&pm_deg"
.endc
.end
