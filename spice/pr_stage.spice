* pr_stage: one fully differential gm-C lossy integrator, H(s) = k/(1 + s*R*C) (pennon-ring)
* pr_gm into PMOS loads mirrored from the servoed tail (vload), a loss resistor R from each output
* to a common midpoint (the CM sense), a fixed MIM per output to vss, and pr_cmfb driving a
* parallel PMOS share. Non-inverting: outp rises with inp.
.subckt pr_stage vdd vss inp inn outp outn vtail vload vcmb vcmref
Xgm vss inp inn outp outn vtail pr_gm
* main loads: 0.75 of the tail (4.4 of 5.9 uA at tt), mirrored from the servoed tail (R7);
* W/L = 12u/3u in three 4u fingers (pr_bias's reference diode is four): Vsd(sat) ~0.12 V at
* slow against 0.34 V at rest (0.25 V at peak swing), ro > 2.4 MOhm against R = 40 kOhm
XM5 outp vload vdd vdd sg13_lv_pmos w=12u l=3u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u
XM6 outn vload vdd vdd sg13_lv_pmos w=12u l=3u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u
* CMFB share: mirrors pr_cmfb's ref-side diode (6u/3u, N = 1): 1.5 uA nominal at tt, 0..3.2 uA,
* so +28/-25% of the load current (two-sided authority >= +-20%; the same ratio at every corner)
XM7 outp cmo vdd vdd sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM8 outn cmo vdd vdd sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* loss resistors R = 40 kOhm each: rsil 17.2k (42.8%) + rhigh 22.9k (57.2%): TC1 +3097/-2319 ppm/K
* cancel at tt; rhigh 2.5u x 40.7u = 102 um2 for matching (tau sigma <= 0.5%)
XRp1 outp rp vss rsil w=0.5u l=1274u b=0
XRp2 rp cm vss rhigh w=2.5u l=40.7u b=0
XRn1 outn rn vss rsil w=0.5u l=1274u b=0
XRn2 rn cm vss rhigh w=2.5u l=40.7u b=0
* fixed capacitance per output: the rest of C = 3.98 pF at the centre code comes from the trim
* array, the next stage's gates, drains, resistor ends, wiring and the 0.2 pF output load;
* 40.8u (was 42.2u): the next stage's 8u/4u pair gates took ~0.17 pF of it (f at tt 0.998 MHz)
XCp outp vss cap_cmim w=38.9u l=38.9u
XCn outn vss cap_cmim w=38.9u l=38.9u
Xcmfb vdd vss cm vcmref cmo vcmb pr_cmfb
.ends pr_stage
