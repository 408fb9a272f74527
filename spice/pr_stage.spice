* pr_stage
.subckt pr_stage vdd vss inp inn outp outn vtail vtail3 vload vload3 vcmb vcmref rng rngb
Xgm vss inp inn outp outn vtail vtail3 pr_gm

* LOADS
* 3u/3u quarter and 9u/3u three-quarter slice (three 3u fingers): 0.75 of the servoed tail,
* Vsd(sat) 0.12 V at slow. vload3 sits at vdd with rng = 1.
XM5 outp vload vdd vdd sg13_lv_pmos w=3u l=3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM5t outp vload3 vdd vdd sg13_lv_pmos w=9u l=3u ng=3 ad=2.16p as=2.16p pd=13.08u ps=13.08u
XM6 outn vload vdd vdd sg13_lv_pmos w=3u l=3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM6t outn vload3 vdd vdd sg13_lv_pmos w=9u l=3u ng=3 ad=2.16p as=2.16p pd=13.08u ps=13.08u

* CMFB SHARE
* 1.5u/3u and 4.5u/3u: together a mirror of pr_cmfb's ref-side diode, about 1.5 uA at tt
XM7 outp cmo vdd vdd sg13_lv_pmos w=1.5u l=3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM7t outp cmo3 vdd vdd sg13_lv_pmos w=4.5u l=3u ng=3 ad=1.08p as=1.08p pd=6.54u ps=6.54u
XM8 outn cmo vdd vdd sg13_lv_pmos w=1.5u l=3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM8t outn cmo3 vdd vdd sg13_lv_pmos w=4.5u l=3u ng=3 ad=1.08p as=1.08p pd=6.54u ps=6.54u
* share gate line
* cmo passes with rng = 0; with rng = 1 XMg3 holds the three-quarter share off
XMg1 cmo3 rngb cmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMg2 cmo3 rng cmo vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg3 cmo3 rngb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* LOSS RESISTORS
* 40 kOhm: rsil 42.8% and rhigh 57.2% cancel their TC1 at typ, rhigh 102 um2 for tau matching
XRp1 outp rp vss rsil w=0.5u l=1274u b=0
XRp2 rp xp vss rhigh w=2.5u l=40.7u b=0
XRn1 outn rn vss rsil w=0.5u l=1274u b=0
XRn2 rn xn vss rhigh w=2.5u l=40.7u b=0

* RANGE SEGMENTS
* 3R of the same mix in series, for 160 kOhm with rng = 1
XRp3 xp rpl vss rsil w=0.5u l=3822u b=0
XRp4 rpl cm vss rhigh w=2.5u l=122.1u b=0
XRn3 xn rnl vss rsil w=0.5u l=3822u b=0
XRn4 rnl cm vss rhigh w=2.5u l=122.1u b=0
* bypass gates at the midpoint end, where only the common mode sits
* 24u and 6u at 0.13u: Ron 0.22 to 0.42 kOhm at tt and 0.30 to 1.06 kOhm at slow for a common
* mode of 0.78 to 0.65 V; the PMOS carries it because the common mode is near vdd/2 or above
XMbp1 xp rngb cm vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=7.52u ps=15.04u
XMbp2 xp rng cm vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.28u
XMbn1 xn rngb cm vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=7.52u ps=15.04u
XMbn2 xn rng cm vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.28u

* FIXED MIM
* 38.9u: centres the trim on the drawn wiring, codes 5 to 58 over the five corners
* layout/pr_core.tcl draws the same side (mim_side), so the two must change together.
XCp outp vss cap_cmim w=38.9u l=38.9u
XCn outn vss cap_cmim w=38.9u l=38.9u

* CMFB
Xcmfb vdd vss cm vcmref cmo vcmb pr_cmfb
.ends pr_stage
