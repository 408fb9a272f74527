* pr_bias
.subckt pr_bias vdd vss iref en rng gt1 gt0 vtail vtail3 vload vload3 vcmb vcmref rngi rngb rdy

* ENABLE
XMe1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMe2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* REFERENCE INPUT
* 16u/2u in eight fingers: 1.25 uA a finger, Vgs ~0.3 V at tt
* XMi stays on with en low, so iref holds its voltage and a re-enable needs no recharge.
XMi iref iref vss vss sg13_lv_nmos w=16u l=2u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
* gate line ng
XMg1 ng en iref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg2 ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* vp diode
* 4u/2u: a quarter of Iref (2.9 uA at tt) for vcmref and the start current
XMpn vps ng vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMps vp en vps vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpd vp vp vdd vdd sg13_lv_pmos w=4u l=3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* SUB-MIRROR FOR n AND m
* Every unit is a separate 8u/8u device over ~110 kOhm of rhigh (0.11 V at tt), so its current is
* set by the resistor more than by its Vt. A unit is a quarter slice (2u/8u over 4x the resistor)
* and a three-quarter slice whose drain opens with rng = 1, so the drop holds at a quarter current.
* input feed
* 19.9u/4u against the feed's 64u/4u: Iu = 2.0 uA at tt, scaling with the tail current. With
* rng = 1 the three-quarter slice's drain opens and Iu falls to a quarter.
XMup vu xs vdr vdd sg13_lv_pmos w=4.975u l=4u ng=1 ad=1.692p as=1.692p pd=10.63u ps=10.63u
XMupt vut xs vdr vdd sg13_lv_pmos w=14.925u l=4u ng=3 ad=3.582p as=3.582p pd=21.73u ps=21.73u
XSup vu rngi vut vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* start current
* XMss gives ~2 uA from vp while rdy is low, so the m sink can slew xs and Cc at start-up.
* XMus keeps 0.14 uA on at all times, so the off state (xs high, no feed) is no operating point.
XMsr vst rdy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMss vu vp vst vdd sg13_lv_pmos w=2.66u l=3u ng=1 ad=0.9044p as=0.9044p pd=6u ps=6u
XMus vu vp vdd vdd sg13_lv_pmos w=0.4u l=8u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* input units
XMu1 vu vu su1 vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRu1 su1 vss vss rhigh w=1.25u l=390u b=0
XMu1t du1t vu su1t vss sg13_lv_nmos w=6u l=8u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u
XRu1t su1t vss vss rhigh w=3.75u l=390u b=0
XSu1 vu rngb du1t vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMu2 vu vu su2 vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRu2 su2 vss vss rhigh w=1.25u l=390u b=0
XMu2t du2t vu su2t vss sg13_lv_nmos w=6u l=8u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u
XRu2t su2t vss vss rhigh w=3.75u l=390u b=0
XSu2 vu rngb du2t vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* n sink
* two units through Ra: Vx = n*Iu*Ra, 0.14 V at tt and 0.09 V at slow
XMn1 rbc vu sn1 vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRn1 sn1 vss vss rhigh w=1.25u l=390u b=0
XMn1t dn1t vu sn1t vss sg13_lv_nmos w=6u l=8u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u
XRn1t sn1t vss vss rhigh w=3.75u l=390u b=0
XSn1 rbc rngb dn1t vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMn2 rbc vu sn2 vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRn2 sn2 vss vss rhigh w=1.25u l=390u b=0
XMn2t dn2t vu sn2t vss sg13_lv_nmos w=6u l=8u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u
XRn2t sn2t vss vss rhigh w=3.75u l=390u b=0
XSn2 rbc rngb dn2t vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* m sink base (gt = 00)
XMm1 xmc vu sm1 vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRm1u sm1 vss vss rhigh w=1.25u l=390u b=0
XMm1t dm1t vu sm1t vss sg13_lv_nmos w=6u l=8u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u
XRm1ut sm1t vss vss rhigh w=3.75u l=390u b=0
XSm1 xmc rngb dm1t vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMm2 xmc vu sm2 vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRm2u sm2 vss vss rhigh w=1.25u l=390u b=0
XMm2t dm2t vu sm2t vss sg13_lv_nmos w=6u l=8u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u
XRm2ut sm2t vss vss rhigh w=3.75u l=390u b=0
XSm2 xmc rngb dm2t vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMm3 xmc vu sm3 vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRm3u sm3 vss vss rhigh w=1.25u l=390u b=0
XMm3t dm3t vu sm3t vss sg13_lv_nmos w=6u l=8u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u
XRm3ut sm3t vss vss rhigh w=3.75u l=390u b=0
XSm3 xmc rngb dm3t vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMm4 xmc vu sm4 vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRm4u sm4 vss vss rhigh w=1.25u l=390u b=0
XMm4t dm4t vu sm4t vss sg13_lv_nmos w=6u l=8u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u
XRm4ut sm4t vss vss rhigh w=3.75u l=390u b=0
XSm4 xmc rngb dm4t vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMm5 xmc vu sm5 vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRm5u sm5 vss vss rhigh w=1.25u l=390u b=0
XMm5t dm5t vu sm5t vss sg13_lv_nmos w=6u l=8u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u
XRm5ut sm5t vss vss rhigh w=3.75u l=390u b=0
XSm5 xmc rngb dm5t vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* gain bits
* bit 1 is 0.39 of a unit and bit 0 is 0.21, W and 1/R scaled alike for the same Vgs and IR drop.
* The bits switch on their drains and step k by about 3.1%. Each is sliced as the units are.
XMb1 mb1 vu sb1 vss sg13_lv_nmos w=0.778u l=8u ng=1 ad=0.265p as=0.265p pd=2.236u ps=2.236u
XRb1 sb1 vss vss rhigh w=0.75u l=603u b=0
XMb1t mb1t vu sb1t vss sg13_lv_nmos w=2.335u l=8u ng=1 ad=0.794p as=0.794p pd=5.35u ps=5.35u
XRb1t sb1t vss vss rhigh w=1.5u l=402u b=0
XSb1 mb1 rngb mb1t vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs1 xmc gt1 mb1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb0 mb0 vu sb0 vss sg13_lv_nmos w=0.4165u l=8u ng=1 ad=0.142p as=0.142p pd=1.513u ps=1.513u
XRb0 sb0 vss vss rhigh w=0.5u l=751u b=0
XMb0t mb0t vu sb0t vss sg13_lv_nmos w=1.25u l=8u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XRb0t sb0t vss vss rhigh w=1u l=500.7u b=0
XSb0 mb0 rngb mb0t vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs0 xmc gt0 mb0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* sink cascodes
* 16u/1u and 61.3u/1u, equal density and wide and short for a low Vgs. Both groups' drains sit at
* vcmref less one Vgs, so m/n does not move with vdd or with xs and the units stay saturated at ss,
* 85 C, 1.08 V.
XMnc rb vcmref rbc vss sg13_lv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMmc xm vcmref xmc vss sg13_lv_nmos w=61.3u l=1u ng=8 ad=11.65p as=13.95p pd=64.34u ps=80.27u
* m sink enable
* 8u: leaves the cascode its Vds at ss, 85 C, 1.08 V
XMms xs en xm vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* REPLICA
* header
* A long NMOS at Vgs = 0 leaks too much at ff, 85 C, so every path from vdd through the replica's
* pair and tails has this short off device in it. 32u/0.5u drops 6 mV at tt.
XMh vdr enb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
* Xrep is the stages' own transconductor with its split tails. A low Gm gives 2i < m*Iu, xs falls
* and the feed raises vtail, which is the loop's negative sign.
Xrep vss ra rb xs dr vtail vtail3 pr_gm
* PMOS mirror, diode on the inp side
* 64u/4u in eight fingers: W/L = 16 keeps Vsg near |Vt|, so the replica's drains stay out of
* triode at slow. A larger mirror would bring its pole down to where the tails' common-mode current
* reaches xs uncancelled (a right-half-plane zero).
XMd dr dr vdr vdd sg13_lv_pmos w=64u l=4u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
XMo xs dr vdr vdd sg13_lv_pmos w=64u l=4u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
* compensation
* 80u x 80u: the dominant pole at xs, unity gain 0.3 to 0.5 MHz, below the mirror's zero and the
* vu pole that XMup and XMua bring into the loop. Cc returns to vdr so the feed's Vsg holds under
* supply ripple.
XCc xs vdr cap_cmim w=80u l=80u

* VTAIL
* feed into a diode-connected tail unit
* 64u/4u: the mirror's size at about its current, so xs sits near dr and XMo's Vds is XMd's
XMft vtail xs vdr vdd sg13_lv_pmos w=64u l=4u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
XMt vtail vtail vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* VCMREF AND Vx
* vcmref is the Vgs of XMr (a pair replica) plus its current in Rm. XMfc is a fixed copy of Iref
* so that vcmref cannot run away with the loop.
* 6.8u/3u: 4.9 uA at tt
XMfc ra vp vdd vdd sg13_lv_pmos w=6.8u l=3u ng=2 ad=1.292p as=2.312p pd=7.56u ps=14.96u
* Rc from the header's rail, 3.6 Rm of the same mix: about 5 uA more into XMr, so that vcmref
* rises 0.37 V for every volt of vdd at tt (0.16 V without it). With less, the output common mode
* took the loads' headroom at low supply, and f moved -1.6%/V at tt and -2.6%/V at slow (27 C).
XRc1 vdr rcm vss rsil w=0.5u l=2719u b=0
XRc2 rcm ra vss rhigh w=2.5u l=89.2u b=0
* XMup's slices, so n*Iu enters ra on its own copy and XMr carries only XMfc's and Rc's current
XMua ra xs vdr vdd sg13_lv_pmos w=4.975u l=4u ng=1 ad=1.692p as=1.692p pd=10.63u ps=10.63u
XMuat rat xs vdr vdd sg13_lv_pmos w=14.925u l=4u ng=3 ad=3.582p as=3.582p pd=21.73u ps=21.73u
XSua ra rngi rat vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 4u/4u pair replica
XMr ra vcmref sm vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Rm ~24 kOhm, the loss resistor's mix, flat over temperature
XRm1 sm smm vss rsil w=0.5u l=750u b=0
XRm2 smm vss vss rhigh w=2.5u l=24.6u b=0
* Ra
* ~69 kOhm in two halves at 41% rsil against R's 43%. R/Ra rises ~0.9% from -40 to 85 C and holds k
* against the stage's output conductance, which takes ~1.1% off k over the same range. The rhigh
* parts are 5u wide so Ra adds little to the R/Ra mismatch.
XRa1 ra ram vss rsil w=0.5u l=1050.5u b=0
XRa2 ram ya vss rhigh w=5u l=72.23u b=0
XRa3 yb rbm vss rsil w=0.5u l=1050.5u b=0
XRa4 rbm rb vss rhigh w=5u l=72.23u b=0
* range segments and bypass gates, as the loss resistors' with the gates scaled by R/(Ra/2), so
* Ron keeps the same share of both and k holds at rng = 0
XRa5 ya yam vss rsil w=0.5u l=3151.5u b=0
XRa6 yam vcmref vss rhigh w=5u l=216.69u b=0
XRa7 vcmref ybm vss rsil w=0.5u l=3151.5u b=0
XRa8 ybm yb vss rhigh w=5u l=216.69u b=0
XMya1 ya rngb vcmref vss sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.33p as=2.38p pd=8.52u ps=17.04u
XMya2 ya rngi vcmref vdd sg13_lv_pmos w=28u l=0.13u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.28u
XMyb1 yb rngb vcmref vss sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.33p as=2.38p pd=8.52u ps=17.04u
XMyb2 yb rngi vcmref vdd sg13_lv_pmos w=28u l=0.13u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.28u

* VLOAD
* 12u/3u diode in the loads' 3u fingers fed 0.75 of a tail unit, which the stages' 12u/3u loads
* copy. The fingers match because a 4u finger carries 4% more per width than a 3u one.
XMld vload vload vdd vdd sg13_lv_pmos w=12u l=3u ng=4 ad=2.16p as=3.24p pd=14.88u ps=21.96u
* two 4u switches in series: the on resistance of one 2u switch, and off the stack leaks
* a third as much (3.7 nA at ff, 85 C for the single switch)
XMls vload en vlx vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMls2 vlx en vls vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 6u/4u at vcmref in the pair's 2u fingers, so XMlt sees the stage tails' Vds
XMlr vls vcmref ls vss sg13_lv_nmos w=6u l=4u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u
* 6u/2u in the tails' 2u fingers, 0.75 of a tail unit. It stays whole with rng = 1, because vtail
* holds its Vov and the loads' quarter slice then takes a quarter of the same diode current.
XMlt ls vtail vss vss sg13_lv_nmos w=6u l=2u ng=3 ad=1.44p as=1.44p pd=8.72u ps=8.72u

* VCMB
* 8u/3u from vload: half a tail unit
XMcp vcmb vload vdd vdd sg13_lv_pmos w=8u l=3u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* 2u/2u CMFB-pair replica at vcmref, so XMct sees the CMFB tail's Vds
XMcr vcmb vcmref cs2 vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 4u/2u over a 4u/0.13u switch on vcmref: the CMFB tail and its switch
XMct cs2 vcmb ct2 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMcs ct2 vcmref vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* RANGE LINES
* rngi and rngb for the core's bypass and share gates. vtail3 and vload3 follow vtail and vload
* with rng = 0 and hold the three-quarter slices off with rng = 1.
* Both lines are NORs with enb, so en low takes both to vss. No NMOS gate on rngb then sits at
* vdd (its gate leakage was 24 nA at ff, 85 C), and XMg2 with XMg3 tie the core's share gates to
* vdd, which turns the shares off instead of leaving them to mirror the CMFB's leakage.
* rngb = NOR(rng, enb)
* PMOS at 0.5u: a quarter of the 0.13u device's leakage when off, and these lines are static
XMr1 rngb rng rp1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMr1e rp1 enb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMr2 rngb rng vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr2e rngb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* rngi = NOR(rngb, enb)
XMr3 rngi rngb rp3 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMr3e rp3 enb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMr4 rngi rngb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMr4e rngi enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMt3n vtail3 rngb vtail vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMt3p vtail3 rngi vtail vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMt3z vtail3 rngi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMl3n vload3 rngb vload vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMl3p vload3 rngi vload vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMl3u vload3 rngb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* RDY
* rd rises once a quarter tail unit from vload (XMrp) exceeds a fixed sink on ng (XMrn, 0.4 uA at
* tt), and two inverters make the level.
XMrp rd vload vdd vdd sg13_lv_pmos w=4u l=3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMrn rd ng vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrz rd enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMq1 rdb rd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMq2 rdb rd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* XMq3 at 0.5u: it is off with en low, and rdy only drives small gates
XMq3 rdy rdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMq4 rdy rdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* DISABLE
* With en low, vp and vload go to vdd and the tails and references to vss. Each path from vdd to
* vss has a short off device in series (XMps, XMls, XMms, the header XMh).
XMpu vp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMlu vload en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtz vtail enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcz vcmb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMaz ra enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ESTIMATED WIRE LOADS
* vtail, vload, vcmb and vcmref run ~300 um along the core, xs is local
XWt vtail vss cparasitic c=45f
XWl vload vss cparasitic c=45f
XWc vcmb vss cparasitic c=45f
XWr vcmref vss cparasitic c=45f
XWt3 vtail3 vss cparasitic c=45f
XWl3 vload3 vss cparasitic c=45f
XWri rngi vss cparasitic c=45f
XWrb rngb vss cparasitic c=45f
.ends pr_bias
