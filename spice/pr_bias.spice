* pr_bias: bias of the ring (pennon-ring): iref input mirror, replica servo that sets k as a
* resistor and mirror ratio, 2-bit gain trim, load and CMFB bias, vcmref, enable gating, rdy.
*
* Servo (architecture R1): a fifth pr_gm (Xrep), on the same vtail as the stages, sees
* Vx = n*Iu*Ra about vcmref. A PMOS mirror turns its output current difference 2i into a current
* into xs; the coded sink m*Iu takes it out. xs (high impedance, Cc) drives the PMOS that feeds
* the vtail diode, so the loop settles at 2i = m*Iu: Gm(Vx) = (m/n)/Ra and k = Gm*R = (m/n)*R/Ra
* over the replica's compression Gm(Vx)/Gm.
* Iu, the sub-mirror's input, is a copy of the feed, so Vx follows the tail current and with it
* the pair's linear range (tail current times Rs): the compression is then the same at every
* process corner, temperature and supply, and k is a ratio alone.
* Loop sign: Gm low -> 2i < m*Iu -> xs falls -> more feed current -> vtail up -> Gm up.
* Start-up: while rdy is low a fixed 2.1 uA from vp feeds the sub-mirror, so the m sink pulls xs
* low and the feed turns on; with vtail at vdd, 2i >> m*Iu pulls xs high.
* Only the replica's tails need to match the stages' (same vtail, same source level); the vtail
* diode's own accuracy does not enter k, because the loop chooses vtail.
*
* en low: every branch off except the iref input diode XMi (vdd current: leakage only).
.subckt pr_bias vdd vss iref en gt1 gt0 vtail vload vcmb vcmref rdy

* ENABLE
XMe1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMe2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* REFERENCE INPUT
* 10 uA into iref, eight 2u/2u fingers (1.25 uA each, Vgs ~0.3 V at tt). It stays on with en
* low, so the pin holds its voltage and re-enable needs no recharge.
XMi iref iref vss vss sg13_lv_nmos w=16u l=2u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
* gate line ng: from iref with en high, grounded with en low
XMg1 ng en iref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg2 ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PMOS copy of Iref: 2.5 uA into the 4u/3u diode vp (vcmref's current, the start current)
XMpn vps ng vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMps vp en vps vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpd vp vp vdd vdd sg13_lv_pmos w=4u l=3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* SUB-MIRROR FOR n AND m
* Separate 8u/8u unit devices, each with 108 kOhm of rhigh under its source (0.11 V at tt,
* several times the unit's 1/gm), so a unit's current is set by its resistor more than by its
* Vt; the input units' error is common to n and m and cancels in k.
* input: two units fed Iu = 2.0 uA at tt by a copy of the feed (XMup: 19.9u/4u against the
* feed's 64u/4u on xs), so Iu and Vx scale with the tail current
XMup vu xs vdr vdd sg13_lv_pmos w=19.9u l=4u ng=3 ad=4.776p as=4.776p pd=27.97u ps=27.97u
* start current: 2.1 uA from vp while rdy is low, enough to slew xs and Cc within ~1 us;
* 0.1 uA from vp always, so the off state (xs high, no feed, no Iu) is no operating point
XMsr vst rdy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMss vu vp vst vdd sg13_lv_pmos w=2.66u l=3u ng=1 ad=0.9044p as=0.9044p pd=6u ps=6u
XMus vu vp vdd vdd sg13_lv_pmos w=0.4u l=8u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMu1 vu vu su1 vss sg13_lv_nmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRu1 su1 vss vss rhigh w=2.5u l=195u b=0
XMu2 vu vu su2 vss sg13_lv_nmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRu2 su2 vss vss rhigh w=2.5u l=195u b=0
* n*Iu = two units drawn through Ra from ra to rb: Vx = n*Iu*Ra = 0.134 V at tt (0.09 V at
* slow, -40 C; 0.23 V at ss_bcs, 85 C), 2.2% of compression at every corner
XMn1 rbc vu sn1 vss sg13_lv_nmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRn1 sn1 vss vss rhigh w=2.5u l=195u b=0
XMn2 rbc vu sn2 vss sg13_lv_nmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRn2 sn2 vss vss rhigh w=2.5u l=195u b=0
* m*Iu base (gt = 00): five units into xmc
XMm1 xmc vu sm1 vss sg13_lv_nmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRm1u sm1 vss vss rhigh w=2.5u l=195u b=0
XMm2 xmc vu sm2 vss sg13_lv_nmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRm2u sm2 vss vss rhigh w=2.5u l=195u b=0
XMm3 xmc vu sm3 vss sg13_lv_nmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRm3u sm3 vss vss rhigh w=2.5u l=195u b=0
XMm4 xmc vu sm4 vss sg13_lv_nmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRm4u sm4 vss vss rhigh w=2.5u l=195u b=0
XMm5 xmc vu sm5 vss sg13_lv_nmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRm5u sm5 vss vss rhigh w=2.5u l=195u b=0
* gain bits: scaled copies of the unit (W and 1/R alike, so the same Vgs and IR drop), switched
* on their drains from the pins. bit1 0.39 unit (+7.8% of the base), bit0 0.21 unit (+4.2%):
* k steps of 3.2% each, the rest of the bits' share going to the narrow devices' lower current
XMb1 mb1 vu sb1 vss sg13_lv_nmos w=3.113u l=8u ng=1 ad=1.058p as=1.058p pd=6.906u ps=6.906u
XRb1 sb1 vss vss rhigh w=1.5u l=301.4u b=0
XMs1 xmc gt1 mb1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb0 mb0 vu sb0 vss sg13_lv_nmos w=1.666u l=8u ng=1 ad=0.5664p as=0.5664p pd=4.012u ps=4.012u
XRb0 sb0 vss vss rhigh w=1u l=375.5u b=0
XMs0 xmc gt0 mb0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* cascodes at vcmref: both groups' drains sit at vcmref less one Vgs (same density: 16u for two
* units, 61.3u for 7.66), so m/n does not move with vdd or with the level of xs. Wide and short
* for a low Vgs: the units keep 0.17 V of Vds at ss, 85 C, 1.08 V
XMnc rb vcmref rbc vss sg13_lv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMmc xm vcmref xmc vss sg13_lv_nmos w=61.3u l=1u ng=8 ad=11.65p as=13.95p pd=64.34u ps=80.27u
* en switch of the m sink; 8u so that it drops ~20 mV and leaves the cascode its Vds
XMms xs en xm vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* REPLICA
* header of the replica family (mirror, feed and their copies), off with en low: a long NMOS at
* Vgs = 0 leaks ~110 nA at ff, 85 C (8u/2u), so every path from vdd through the replica's pair
* and tails has a short off device in it; 32u/0.5u drops ~17 mV at ~40 uA
XMh vdr enb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
* a pr_gm instance: exactly the stages' transconductor, split tails included
Xrep vss ra rb xs dr vtail pr_gm
* PMOS mirror (diode on the inp device's drain): W/L = 16 keeps Vsg near |Vt|, so the replica's
* drains sit at vdd - Vsg, out of triode at slow. 64u/4u in 8 fingers: its error is ~0.4% of k.
* Not larger: above the mirror pole the tails' common-mode current reaches xs uncancelled, a
* right-half-plane zero near 0.2x that pole
XMd dr dr vdr vdd sg13_lv_pmos w=64u l=4u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
XMo xs dr vdr vdd sg13_lv_pmos w=64u l=4u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
* Cc: dominant pole at xs, referred to the feed's source so its Vsg holds under supply ripple.
* 80u x 80u puts the unity gain at 0.3..0.5 MHz, below the mirror's zero and the sub-mirror's
* input pole at vu, which the copies XMup and XMua bring into the loop (pm >= 65 deg)
XCc xs vdr cap_cmim w=80u l=80u

* VTAIL
* feed (gate xs) into a diode-connected tail unit; the feed is the mirror's device at about its
* current (one tail unit), so xs sits near dr's level and XMo's Vds is XMd's
XMft vtail xs vdr vdd sg13_lv_pmos w=64u l=4u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
XMt vtail vtail vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* VCMREF AND Vx
* vcmref = Vgs(pair replica XMr) + margin, from a fixed copy of Iref (XMfc, 13.6u/3u: 8.5 uA)
* so that it cannot run away with the loop. XMr's gate is on vcmref like the stages' pairs; the
* margin is ~8.5 uA * Rm (27 kOhm of the loss resistor's composite: flat over temperature).
* n*Iu enters ra from its own copy of the feed (XMua, XMup's size) and leaves at rb, so XMr
* carries XMfc's current alone and vcmref does not move with Iu.
XMfc ra vp vdd vdd sg13_lv_pmos w=13.6u l=3u ng=4 ad=2.584p as=3.604p pd=15.12u ps=22.52u
XMua ra xs vdr vdd sg13_lv_pmos w=19.9u l=4u ng=3 ad=4.776p as=4.776p pd=27.97u ps=27.97u
XMr ra vcmref sm vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRm1 sm smm vss rsil w=0.5u l=750u b=0
XRm2 smm vss vss rhigh w=2.5u l=24.6u b=0
* Ra ~69 kOhm in two halves of rsil + rhigh, rsil 41% against R's 43%: R/Ra rises ~0.9% from
* -40 to 85 C at every resistor corner and holds k against the stage's output conductance, which
* takes ~1.1% off k over the same range. rhigh 5u wide so Ra adds little to the R/Ra mismatch
XRa1 ra ram vss rsil w=0.5u l=1050.5u b=0
XRa2 ram vcmref vss rhigh w=5u l=72.23u b=0
XRa3 vcmref rbm vss rsil w=0.5u l=1050.5u b=0
XRa4 rbm rb vss rhigh w=5u l=72.23u b=0

* VLOAD
* PMOS diode 16u/3u in four fingers, fed one tail unit through a pair replica at vcmref (so this
* copy sees the stages' tail Vds); stage loads 12u/3u (three fingers) carry 0.75. XMlr is the
* stage pair's size (8u/4u), so ls sits within 3 mV of the tails' drains
XMld vload vload vdd vdd sg13_lv_pmos w=16u l=3u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMls vload en vls vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlr vls vcmref ls vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMlt ls vtail vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* VCMB
* half a tail unit (8u/3u from vload) into the CMFB tail's replica 4u/2u, stacked under a
* CMFB-pair replica 2u/2u at vcmref so its Vds is the CMFB tail's
XMcp vcmb vload vdd vdd sg13_lv_pmos w=8u l=3u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMcr vcmb vcmref cs2 vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMct cs2 vcmb vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* RDY
* a quarter tail unit (from vload) against a fixed ~0.31 uA (0.5u/2u on ng, a quarter of a
* 1.25 uA finger); rd rises once the load bias carries more, two inverters make the level. The
* quarter tail unit is 0.7 uA at ss, -40 C, gt = 00 and 2.9 uA at ff, 85 C
XMrp rd vload vdd vdd sg13_lv_pmos w=4u l=3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMrn rd ng vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrz rd enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMq1 rdb rd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMq2 rdb rd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMq3 rdy rdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMq4 rdy rdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* DISABLE
* en low: vp and vload to vdd, tails and references to vss; the replica family is cut by its
* header. Each path from vdd to vss has a short off device in series (XMps, XMls, XMms),
* because a long NMOS at Vgs = 0 leaks ~110 nA at ff, 85 C
XMpu vp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMlu vload en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtz vtail enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcz vcmb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMaz ra enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* WIRE LOADS
* estimates, to be replaced by extraction: vtail and vload run ~300 um along the core, vcmb and
* vcmref ~300 um, xs is local
XWt vtail vss cparasitic c=45f
XWl vload vss cparasitic c=45f
XWc vcmb vss cparasitic c=45f
XWr vcmref vss cparasitic c=45f
.ends pr_bias
