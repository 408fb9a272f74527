* pr_stage
.subckt pr_stage vdd vss inp inn outp outn vtail vload vcmb vcmref
Xgm vss inp inn outp outn vtail pr_gm

* LOADS
* 12u/3u: 0.75 of the servoed tail, Vsd(sat) 0.12 V at slow
XM5 outp vload vdd vdd sg13_lv_pmos w=12u l=3u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u
XM6 outn vload vdd vdd sg13_lv_pmos w=12u l=3u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u

* CMFB SHARE
* 6u/3u: mirror of pr_cmfb's ref-side diode, about 1.5 uA at tt
XM7 outp cmo vdd vdd sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM8 outn cmo vdd vdd sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* LOSS RESISTORS
* 40 kOhm: rsil 42.8% and rhigh 57.2% cancel their TC1 at typ, rhigh 102 um2 for tau matching
XRp1 outp rp vss rsil w=0.5u l=1274u b=0
XRp2 rp cm vss rhigh w=2.5u l=40.7u b=0
XRn1 outn rn vss rsil w=0.5u l=1274u b=0
XRn2 rn cm vss rhigh w=2.5u l=40.7u b=0

* FIXED MIM
* 38.9u: centres the trim on the drawn wiring, codes 5 to 58 over the five corners
* layout/pr_core.tcl draws the same side (mim_side), so the two must change together.
XCp outp vss cap_cmim w=38.9u l=38.9u
XCn outn vss cap_cmim w=38.9u l=38.9u

* CMFB
Xcmfb vdd vss cm vcmref cmo vcmb pr_cmfb
.ends pr_stage
