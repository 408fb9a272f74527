* pr_bias: bias of the ring (pennon-ring): iref input mirror, cascoded sinks, replica servo that
* sets k as a resistor ratio, 2-bit gain trim, load and CMFB bias, vcmref, enable gating, rdy.
*
* Servo (architecture R1): a fifth pr_gm (Xrep), on the same vtail as the stages, sees
* Vx = n*Iref*Ra about vcmref (Ra = the loss resistor's rsil+rhigh composite, n*Iref from XMn).
* A PMOS mirror turns its output current difference 2i into a current into xs; the coded sink
* m*Iref (XMm + bits) takes it out. xs (high impedance, Cc) drives the PMOS that feeds the vtail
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

* --- n*Iref = 2.5 uA (two fingers), cascoded, drawn through Ra from ra to rb: Vx = 0.1 V at tt
XMn nc ng vss vss sg13_lv_nmos w=3.16u l=2u ng=2 ad=0.6004p as=1.074p pd=3.92u ps=7.68u
XMcn rb vcn nc vss sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* --- m*Iref: base (gt = 00) plus two switched bits, one cascode (density of XMcb) into xs.
* base 3 fingers; bit1 ~ +6.7%, bit0 ~ +3.3% of the base (narrow long devices: their error is a
* fraction of a step); NMOS switches on the bit drains, gates straight from the pins
XMm mc ng vss vss sg13_lv_nmos w=4.559u l=2u ng=3 ad=1.094p as=1.094p pd=7.52u ps=7.52u
XMb1 mb1 ng vss vss sg13_lv_nmos w=0.585u l=4.48u ng=1 ad=0.1989p as=0.1989p pd=1.85u ps=1.85u
XMs1 mc gt1 mb1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb0 mb0 ng vss vss sg13_lv_nmos w=0.3u l=5.39u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMs0 mc gt0 mb0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMms xs en xm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcm xm vcn mc vss sg13_lv_nmos w=4.5u l=1u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u

* --- header of the replica family (mirror and feed), off with en low: at ff, 85 C a long NMOS
* at Vgs = 0 leaks ~110 nA (8u/2u), so every path from vdd through the replica's pair and tails
* must have a short off device in it; 32u/0.5u drops ~10 mV at 3 tail units and leaks ~8 nA
XMh vdr enb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
* --- replica transconductor and its PMOS mirror (diode on the inp device's drain). The mirror is
* wide and short (W/L = 16) so its Vsg stays near |Vt|: the replica's drains sit at vdd - Vsg,
* below the stages' outputs, and at 1.08 V, 85 C, ~17 uA a 12u/3u mirror put the replica pair in
* triode (its Gm fell, the servo raised the tails, k rose to 1.87)
Xrep vss ra rb xs dr vtail pr_gm
XMd dr dr vdr vdd sg13_lv_pmos w=24u l=1.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
XMo xs dr vdr vdd sg13_lv_pmos w=23.775u l=1.5u ng=4 ad=4.517p as=6.3p pd=25.3u ps=37.78u
* Cc: dominant pole at xs, referred to the feed's source so its Vsg holds under supply ripple
XCc xs vdr cap_cmim w=36u l=36u

* --- vtail: feed (gate xs) into a diode-connected tail unit ----------------------------------------
XMft vtail xs vdr vdd sg13_lv_pmos w=24u l=1.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
XMt vtail vtail vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* --- vcmref = Vgs(pair replica) + margin, from a fixed current so that it cannot run away with
* the loop (fed from xs, vcmref rose with the overshooting tail current, squeezed the replica
* into triode and the servo latched with vtail high).
* PMOS copy of Iref: 2.5 uA sink (not cascoded: vcn needs vp first) into a 4u/3u diode (vp);
* 16u/3u (4 fingers) gives 10 uA into ra; n*Iref runs ra -> vcmref -> rb and 7.5 uA (about a
* tail unit) flows in the replica XMr, gate on vcmref like the stages' pairs, source on Rm.
* Margin = ~9 uA * Rm (27 kOhm, the loss resistor's composite: flat over temperature). Rm of
* rsil alone (PTAT margin) put vcmref at 0.78 V at ss, 85 C, 1.08 V: the loads' Vsd fell to
* 0.30 V, their ro collapsed and k fell 4% from -40 to 85 C
XMpn vps ng vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMps vp en vps vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpd vp vp vdd vdd sg13_lv_pmos w=4u l=3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMfc ra vp vdd vdd sg13_lv_pmos w=16u l=3u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMr ra vcmref sm vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRm1 sm smm vss rsil w=0.5u l=750u b=0
XRm2 smm vss vss rhigh w=2.5u l=24.6u b=0
* Ra = 40 kOhm in two halves, each the composite of pr_gm's Rs (rsil 43%, rhigh 57%)
XRa1 ra ram vss rsil w=0.5u l=626u b=0
XRa2 ram vcmref vss rhigh w=2.5u l=20.6u b=0
XRa3 vcmref rbm vss rsil w=0.5u l=626u b=0
XRa4 rbm rb vss rhigh w=2.5u l=20.6u b=0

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
