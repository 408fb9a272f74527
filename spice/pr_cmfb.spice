* pr_cmfb: common-mode feedback amplifier of one stage (pennon-ring)
* Five transistors: NMOS pair (sense = loss-resistor midpoint, ref = vcmref), tail from vcmb,
* a PMOS diode on each drain. out is the diode on the ref side; the stage's PMOS share devices
* mirror it. Sign: sense above ref -> less current in the ref side -> out rises -> less share
* current -> output common mode falls. (The sense-side diode would give the opposite sign.)
* out is a low-impedance node (1/gm of M4), so the output common-mode node (two outputs' C)
* is the loop's one dominant pole: unity gain ~ N*gm1/(2*pi*8 pF), no compensation needed.
.subckt pr_cmfb vdd vss sense ref out vcmb
* error pair: 1.6 uA a side; W/L = 2u/2u, Vgs close to the main pair's so the common mode
* of 0.62..0.78 V leaves the tail in saturation
XM1 d1 sense cs vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2 out ref cs vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* diode loads: M4 is the reference of the stage's share devices (same W/L: N = 1);
* M3 matches it so the pair sees equal drains
XM3 d1 d1 vdd vdd sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM4 out out vdd vdd sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* tail: 3.2 uA, half a tail unit (4u/2u against 8u/2u), so the share tracks the servoed tail
XM5 cs vcmb vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends pr_cmfb
