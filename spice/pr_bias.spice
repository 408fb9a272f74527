* pr_bias: bias of the ring (pennon-ring): iref input mirror, cascoded sinks, replica servo that
* sets k as a resistor ratio, 2-bit gain trim, load and CMFB bias, vcmref, enable gating, rdy.
*
* Servo (architecture R1): a fifth pr_gm (Xrep), on the same vtail as the stages, sees
* Vx = n*Iref*Ra about vcmref (Ra ~1.75x the loss resistor, rsil+rhigh; n*Iref from unit sinks).
* A PMOS mirror turns its output current difference 2i into a current into xs; the coded sink
* m*Iref (units XMm1..5 + bits) takes it out. xs (high impedance, Cc) drives the PMOS that feeds the vtail
* diode, so the loop settles at 2i = m*Iref: Gm = (m/n)/Ra and k = Gm*R = (m/n)*R/Ra.
* Loop sign: Gm low -> 2i < m*Iref -> xs falls -> more feed current -> vtail up -> Gm up.
* Start-up: with vtail at 0 the replica is off and the m*Iref sink pulls xs low (feed on); with
* vtail at vdd, 2i >> m*Iref pulls xs high (feed off) and the diode discharges vtail.
* Only the replica's tails need to match the stages' (same vtail, same source level); the vtail
* diode's own accuracy does not enter k, because the loop chooses vtail.
*
* en low: every branch off except the iref input diode XMi (vdd current: leakage only).
.subckt pr_bias vdd vss iref en gt1 gt0 vtail vload vcmb vcmref rdy

* --- enable: enb = not en (static CMOS) ----------------------------------------------------------
XMe1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMe2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* --- reference input: 10 uA into iref, eight 2u/2u fingers (1.25 uA each, Vgs ~0.3 V at tt);
* it stays on with en low, so the pin holds its voltage and re-enable needs no recharge
XMi iref iref vss vss sg13_lv_nmos w=16u l=2u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
* mirror gate line ng: passed from iref with en high, grounded with en low (no DC current)
XMg1 ng en iref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg2 ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* --- cascode bias vcn = Vgs(cascode) + Vgs(mirror finger) at the fingers' density (2.5 uA from
* the PMOS copy of Iref, vp); it holds every sink's drain at the iref diode's Vgs, so m and n do
* not move with vdd or with the level of xs (NMOS ro in this kit is poor)
XMbp vcn vp vdd vdd sg13_lv_pmos w=4u l=3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMcb vcn vcn vb2 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMib vb2 vb2 vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* --- n and m from a sub-mirror of separate unit devices (1.05 uA each): 4u/8u with 167 kOhm of
* rhigh under the source (0.17 V of degeneration, several times the unit's 1/gm), so a unit's
* current is set by its resistor more than by its Vt (the old 2u/2u-density sinks on ng spread k
* by 3.4%); the input units' error is common to n and m and cancels in k. Units are separate
* instances, each with its own resistor.
* input: two units fed 2.1 uA by a PMOS copy of vp (2.66u/3u): two units' current charges the
* gate line of all eleven at start-up (one unit's current put the servo's start ~0.2 us later
* than the core's and the kick went out to an unbiased ring at fast)
XMup vu vp vdd vdd sg13_lv_pmos w=2.66u l=3u ng=1 ad=0.9044p as=0.9044p pd=5.98u ps=5.98u
XMu1 vu vu su1 vss sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRu1 su1 vss vss rhigh w=2.5u l=302u b=0
XMu2 vu vu su2 vss sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRu2 su2 vss vss rhigh w=2.5u l=302u b=0
* n*Iref = two units (2.1 uA) drawn through Ra from ra to rb (no cascode: degeneration and L = 8u
* give ~50 MOhm out; rb sits near the input units' drain level): Vx = n*Iref*Ra = 0.138 V at tt,
* 1.8x the old 0.078 V, so the replica's offsets weigh 1.8x less in k; more Vx compresses the
* replica (its large-signal Gm falls below the stages' small-signal Gm) by an amount that moves
* with temperature, which Ra's composition below takes out
XMn1 rb vu sn1 vss sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRn1 sn1 vss vss rhigh w=2.5u l=302u b=0
XMn2 rb vu sn2 vss sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRn2 sn2 vss vss rhigh w=2.5u l=302u b=0
* m*Iref base (gt = 00): five units (5.2 uA; m/n = 2.5 with Ra ~1.75 R) into xm
XMm1 xm vu sm1 vss sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRm1u sm1 vss vss rhigh w=2.5u l=302u b=0
XMm2 xm vu sm2 vss sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRm2u sm2 vss vss rhigh w=2.5u l=302u b=0
XMm3 xm vu sm3 vss sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRm3u sm3 vss vss rhigh w=2.5u l=302u b=0
XMm4 xm vu sm4 vss sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRm4u sm4 vss vss rhigh w=2.5u l=302u b=0
XMm5 xm vu sm5 vss sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRm5u sm5 vss vss rhigh w=2.5u l=302u b=0
* gain bits: scaled copies of the unit (W and 1/R scaled alike, so the same Vgs and IR drop and a
* current in the unit's ratio): bit1 0.433 unit (+8.7% of the base), bit0 0.224 unit (+4.5%;
* k moves as m^0.82 through the replica's compression, so the k steps are +7.1% and +3.6%),
* narrower rhigh for the same squares (a bit's error is a fraction of a small step); switched on
* their drains from the pins
XMb1 mb1 vu sb1 vss sg13_lv_nmos w=1.731u l=8u ng=1 ad=0.5885p as=0.5885p pd=4.142u ps=4.142u
XRb1 sb1 vss vss rhigh w=1.5u l=418.8u b=0
XMs1 xm gt1 mb1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb0 mb0 vu sb0 vss sg13_lv_nmos w=0.8956u l=8u ng=1 ad=0.3045p as=0.3045p pd=2.471u ps=2.471u
XRb0 sb0 vss vss rhigh w=1u l=539.5u b=0
XMs0 xm gt0 mb0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMms xs en xm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* --- header of the replica family (mirror and feed), off with en low: at ff, 85 C a long NMOS
* at Vgs = 0 leaks ~110 nA (8u/2u), so every path from vdd through the replica's pair and tails
* must have a short off device in it; 32u/0.5u drops ~15 mV at ~36 uA and leaks ~8 nA
XMh vdr enb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
* --- replica transconductor: a pr_gm instance (exactly the stages' transconductor, split tails
* included, so any change to pr_gm reaches the replica), on the stages' vtail
Xrep vss ra rb xs dr vtail pr_gm
* PMOS mirror (diode on the inp device's drain): W/L = 16 keeps Vsg near |Vt|, so the replica's
* drains sit at vdd - Vsg, out of triode at slow (W/L = 1 put the replica in triode; a degenerated
* mirror collapsed at slow). 64u/4u in 8 fingers: 256 um2, 7x the old 24u/1.5u (its error, a
* fraction of the ~10 uA side current against the 2i it compares, is ~0.4% of k). Not larger:
* above the mirror pole the tails' common-mode current reaches xs uncancelled, a right-half-plane
* zero near 0.2x that pole; 88u/5.5u put it near 1 MHz and the margin fell to 29..55 deg
XMd dr dr vdr vdd sg13_lv_pmos w=64u l=4u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
XMo xs dr vdr vdd sg13_lv_pmos w=64u l=4u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
* Cc: dominant pole at xs, referred to the feed's source so its Vsg holds under supply ripple;
* 60u x 60u: the loop gain grows with Vx (1.8x), so 2.8x the old 36u x 36u keeps the unity gain
* near 0.5 MHz, below the mirror's zero (pm 70..73 deg over the corners)
XCc xs vdr cap_cmim w=60u l=60u

* --- vtail: feed (gate xs) into a diode-connected tail unit; the feed is the mirror's device at
* about its current (one tail unit), so xs sits near dr's level and XMo's Vds is XMd's
XMft vtail xs vdr vdd sg13_lv_pmos w=64u l=4u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
XMt vtail vtail vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* --- vcmref = Vgs(pair replica) + margin, from a fixed current so that it cannot run away with
* the loop (fed from xs, vcmref rose with the overshooting tail current, squeezed the replica
* into triode and the servo latched with vtail high).
* PMOS copy of Iref: 2.5 uA sink (not cascoded: vcn needs vp first) into a 4u/3u diode (vp);
* 16.3u/3u (4 fingers) gives ~10.2 uA into ra; n*Iref runs ra -> vcmref -> rb and ~8 uA (about
* a tail unit) flows in the replica XMr, gate on vcmref like the stages' pairs, source on Rm.
* (16.3u, not 16u: with n from the unit sub-mirror vcmref fell 9 mV at fast and the ring, whose
* start at ff, 85 C is steep in vcmref, no longer started; 16.3u puts vcmref back where it was)
* Margin = ~9 uA * Rm (27 kOhm, the loss resistor's composite: flat over temperature). Rm of
* rsil alone (PTAT margin) put vcmref at 0.78 V at ss, 85 C, 1.08 V: the loads' Vsd fell to
* 0.30 V, their ro collapsed and k fell 4% from -40 to 85 C
XMpn vps ng vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMps vp en vps vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpd vp vp vdd vdd sg13_lv_pmos w=4u l=3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMfc ra vp vdd vdd sg13_lv_pmos w=16.3u l=3u ng=4 ad=3.097p as=4.32p pd=17.82u ps=26.57u
XMr ra vcmref sm vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRm1 sm smm vss rsil w=0.5u l=750u b=0
XRm2 smm vss vss rhigh w=2.5u l=24.6u b=0
* Ra ~69 kOhm (~1.75 R) in two halves of rsil + rhigh. rsil 39% instead of R's 43%: Ra's TC is
* ~-180 ppm/K against R's ~0, which cancels the replica's compression drift at Vx = 0.138 V
* (tails rise with T at fixed Gm, so the side swing i/Itail and the compression fall; with R's
* own mix k fell 0.6% from -40 to 85 C at Vx = 0.174 V). Curvature is left: +0.16%/+0.12% at
* -40/85 C. rhigh 5u wide (4x the stage's area) so Ra adds little to the R/Ra mismatch
XRa1 ra ram vss rsil w=0.5u l=928.6u b=0
XRa2 ram vcmref vss rhigh w=5u l=80.7u b=0
XRa3 vcmref rbm vss rsil w=0.5u l=928.6u b=0
XRa4 rbm rb vss rhigh w=5u l=80.7u b=0

* --- vload: PMOS diode 16u/3u in four fingers, fed one tail unit through a pair replica at
* vcmref (so this copy sees the stages' tail Vds); stage loads 12u/3u (three fingers) carry 0.75.
* XMlr is the stage pair's size (8u/4u, ls within 3 mV of the tails' drains): left at 4u/4u, its
* larger Vgs put XMlt 67..90 mV below the tails, the loads got 0.72 of the tail and the CMFB
* share sat at 58% of its range at ff, 85 C, 1.08 V (up-authority 21%)
XMld vload vload vdd vdd sg13_lv_pmos w=16u l=3u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMls vload en vls vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlr vls vcmref ls vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMlt ls vtail vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* --- vcmb: half a tail unit (8u/3u from vload) into the CMFB tail's replica 4u/2u, stacked under
* a CMFB-pair replica 2u/2u at vcmref so its Vds is the CMFB tail's
XMcp vcmb vload vdd vdd sg13_lv_pmos w=8u l=3u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMcr vcmb vcmref cs2 vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMct cs2 vcmb vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* --- rdy: a quarter tail unit (from vload) against a fixed fraction of Iref; rd rises once the
* load bias carries more than the threshold, two inverters make the level. Threshold ~0.31 uA
* (0.5u/2u on ng, a quarter of a 1.25 uA finger): the quarter tail unit is 0.7 uA at ss, -40 C,
* gt = 00 (tails 2.8 uA) and 2.9 uA at ff, 85 C. At 0.8 uA (1.28u/2u) it never tripped at ss,
* -40 C, gt = 10 once the 8u/4u pair had lowered the tails to 3.1 uA: no kick, no oscillation
XMrp rd vload vdd vdd sg13_lv_pmos w=4u l=3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMrn rd ng vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrz rd enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMq1 rdb rd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMq2 rdb rd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMq3 rdy rdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMq4 rdy rdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* --- disable switches (en low): vp and vload to vdd, tails and references to vss; the replica
* family is cut by its header. Each path from vdd to vss has a short off device in series
* (XMps, XMls, XMms), because a long NMOS at Vgs = 0 leaks ~110 nA at ff, 85 C
XMpu vp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMlu vload en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtz vtail enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcz vcmb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMaz ra enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* --- estimated wire loads (estimates, to be replaced by extraction): vtail and vload run ~300 um
* along the core, vcmb and vcmref ~300 um, xs is local
XWt vtail vss cparasitic c=45f
XWl vload vss cparasitic c=45f
XWc vcmb vss cparasitic c=45f
XWr vcmref vss cparasitic c=45f
.ends pr_bias
