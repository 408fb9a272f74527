* pr_gm
.subckt pr_gm vss inp inn outp outn vtail vtail3

* Two slices of one 2u unit: a quarter (one unit) and three quarters (three units), each a
* degenerated pair with its own Rs and tails. With rng = 1 vtail3 sits at vss and only the quarter
* conducts, so Gm falls by four at the same Vov and the same knee.
* outp is the drain of the inn device, so a stage built on this cell is non-inverting.

* QUARTER SLICE
* 2u/4u: gm/Id ~13 at tt for the gm the servo sets, so the tails stay saturated at ff, 85 C.
* L = 4u for ro and Vt matching.
XM1 outn inp sp vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2 outp inn sn vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Rs 80 kOhm: the loss resistor's mix, so x = gm*Rs/2 (~0.77 at tt) holds over temperature as R does
* The rsil is split evenly between the two ends with the rhigh in the middle, so sp and sn carry the
* same body capacitance. On one side only, it made every n output lag its p output by 0.75 deg
* less than 180 deg.
XRs1 sp rsm vss rsil w=0.5u l=1274u b=0
XRs2 rsm rsn vss rhigh w=2.5u l=81.4u b=0
XRs5 rsn sn vss rsil w=0.5u l=1274u b=0
* 2u/2u: the tail unit that pr_bias copies, Vdsat 0.10..0.19 V
XM3 sp vtail vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM4 sn vtail vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* THREE-QUARTER SLICE
XM1t outn inp tp vss sg13_lv_nmos w=6u l=4u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u
XM2t outp inn tn vss sg13_lv_nmos w=6u l=4u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u
* Rs/3 of the quarter's, 26.7 kOhm, split alike
XRs3 tp tsm vss rsil w=0.5u l=424.65u b=0
XRs4 tsm tsn vss rhigh w=2.5u l=27.13u b=0
XRs6 tsn tn vss rsil w=0.5u l=424.65u b=0
XM3t tp vtail3 vss vss sg13_lv_nmos w=6u l=2u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u
XM4t tn vtail3 vss vss sg13_lv_nmos w=6u l=2u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u
.ends pr_gm
