* pr_gm
.subckt pr_gm vss inp inn outp outn vtail

* INPUT PAIR
* 8u/4u: gm/Id ~13 at tt for the gm the servo sets, so the tails stay saturated at ff, 85 C.
* L = 4u for ro and Vt matching, two 4u fingers a side interdigitated in the layout.
* outp is the drain of the inn device, so a stage built on this cell is non-inverting.
XM1 outn inp sp vss sg13_lv_nmos w=8u l=4u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
XM2 outp inn sn vss sg13_lv_nmos w=8u l=4u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u

* DEGENERATION
* Rs 20 kOhm: the loss resistor's mix at half its value, so x = gm*Rs/2 (~0.77 at tt) holds over
* temperature as R does
XRs1 sp rsm vss rsil w=0.5u l=637u b=0
XRs2 rsm sn vss rhigh w=2.5u l=20.35u b=0

* SPLIT TAILS
* 8u/2u: the tail unit that pr_bias copies, Vdsat 0.10..0.19 V
XM3 sp vtail vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM4 sn vtail vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
.ends pr_gm
