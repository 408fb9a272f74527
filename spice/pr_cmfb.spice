* pr_cmfb
.subckt pr_cmfb vdd vss sense ref out vcmb

* ERROR PAIR
* 2u/2u: Vgs near the main pair's, so the tail stays saturated over the ring's common mode
XM1 d1 sense cs vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2 out ref cs vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* DIODE LOADS
* 6u/3u: M4 is the reference of the stage's share devices (N = 1), M3 matches it for equal drains
* out is the ref-side diode, so a high sense lowers the share current and the output common mode
* falls. The loop needs no compensation because out is low impedance and the outputs' capacitance
* is its one dominant pole.
XM3 d1 d1 vdd vdd sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM4 out out vdd vdd sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* TAIL
* 4u/2u: half a tail unit (3.3 uA at tt), so the share tracks the servoed tail
XM5 cs vcmb ct vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* tail switch
* 4u/0.13u gated by vcmref, which pr_bias takes to vss with en low. XM5 alone at Vgs = 0 leaks
* 13 nA at ff, 85 C, and a short NMOS leaks far less per width. On, it drops 4.6 mV at ss, -40 C.
XM6 ct ref vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends pr_cmfb
