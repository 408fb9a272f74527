pennon-ring stability bench: loop gain and phase margin of the replica servo in pr_bias
* pr_bias_brk is pr_bias with the gates on xs (the vtail feed, the sub-mirror's input feed and its copy
* into ra, with their three-quarter slices) on a port of their own, driven here from xb. Every loop of
* the servo passes xs: the tails through the replica, the sub-mirror's m and n sinks, and ra.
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
.param rng=0
Vrng rngd 0 {rng*vdd}
Rrng rngd rng 1k
Xb vdd 0 iref en rng gt1 gt0 vtail vtail3 vload vload3 vcmb vcmref rngi rngb rdy xs xb pr_bias_brk

* LOOP BREAK
* The large L closes the loop at DC, so the operating point is the real one, and the large C feeds
* the test signal into xb.
Lbrk xs xb 1e9
Cbrk xac xb 1
Vac xac 0 dc 0 ac 1
* The moved gates' copies stay on xs, so the xs pole is the real one. Their drains sit on vss, in
* saturation like the real ones.
XMftd 0 xs vdd vdd sg13_lv_pmos w=64u l=4u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
XMupd 0 xs vdd vdd sg13_lv_pmos w=4.975u l=4u ng=1 ad=1.692p as=1.692p pd=10.63u ps=10.63u
XMuptd 0 xs vdd vdd sg13_lv_pmos w=14.925u l=4u ng=3 ad=3.582p as=3.582p pd=21.73u ps=21.73u
XMuad 0 xs vdd vdd sg13_lv_pmos w=4.975u l=4u ng=1 ad=1.692p as=1.692p pd=10.63u ps=10.63u
XMuatd 0 xs vdd vdd sg13_lv_pmos w=14.925u l=4u ng=3 ad=3.582p as=3.582p pd=21.73u ps=21.73u

* CORE LOAD
Xc vdd 0 o1p o1n o2p o2n o3p o3n o4p o4n vtail vtail3 vload vload3 vcmb vcmref rngi rngb pr_core
C1 o1p 0 0.2p
C2 o1n 0 0.2p
C3 o2p 0 0.2p
C4 o2n 0 0.2p
C5 o3p 0 0.2p
C6 o3n 0 0.2p
C7 o4p 0 0.2p
C8 o4n 0 0.2p

* operating point: the ring's outputs start near their common mode, because from zero the
* extracted core's operating point does not converge at ss_bcs
.nodeset v(o1p)=0.7 v(o1n)=0.7 v(o2p)=0.7 v(o2n)=0.7 v(o3p)=0.7 v(o3n)=0.7 v(o4p)=0.7 v(o4n)=0.7

.control
set num_threads=1
set noaskquit
ac dec 20 1 1g
* negative feedback, so T > 0 at DC
let t = -v(xs)/v(xb)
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
