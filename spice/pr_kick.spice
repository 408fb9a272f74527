* pr_kick: start-up kick of the ring (pennon-ring, architecture R3)
* While rdy is low, and for ~1.8 us after it rises (1.0 us at ff), stage 1's outputs are held: a shunt (Rsh with a
* transmission gate at each end) across o1p-o1n cuts stage 1's differential gain to ~0.11 of
* its value, so the ring's loop gain (~0.7 < 4) cannot oscillate while held; once rdy is high a
* push-pull current (o1p from vdd, o1n to vss) sets o1 to ~+11 mV (o2..o4 follow at k, k^2, k^3
* times that). Released, the ring starts from this pattern: the oscillating mode begins near
* 60 mVpp differential, low enough for the trim to read k from the envelope's growth.
* The delay is a real RC (rhigh into a MIM) charged through a PMOS once rdy is high and emptied
* at once through an NMOS when rdy falls, so a re-enable re-arms the hold.
* With en low (rdy low) only the shunt touches the outputs: no path from vdd to vss. o1p and o1n
* see the same devices (each side has the other's unbalance device as a twin, gate off); pennon_ring
* puts dummy instances (rdy on vdd, released) on the other outputs so every output is equal.
.subckt pr_kick vdd vss rdy o1p o1n

* --- rb = not rdy -----------------------------------------------------------------------------
XMa1 rb rdy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMa2 rb rdy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* --- delay: Rd = 2.9 MOhm (rhigh, ~2120 squares) into Cd = 1.0 pF (MIM): ~1.8 us at tt to the
* first inverter's threshold. Half of it (1.44 MOhm) gave 0.92 us at tt but 0.51 us at ff, 85 C
* (1.33 us at ss): at ff the ring was let go before its pattern settled, the start-up envelope
* carried the decaying modes up to the growth fit's top and the trim could not read k; the
* hold now lasts >= 1 us at every corner (1.04 us at ff, 85 C, 1.32 V; 1.88 us at tt).
* The PMOS charges Cd only while rdy is high; the NMOS empties it in ns when rdy falls.
XMc1 cr rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRd cr c vss rhigh w=0.5u l=1060u b=0
XCd c vss cap_cmim w=26u l=26u
XMc2 c rb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* --- hold level: three inverters sharpen the slow ramp on c (the first is long, so its crossing
* current is small); h = hold, hb = not h
XMb1 hx c vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMb2 hx c vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd1 hb hx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd2 hb hx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMf1 h hb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMf2 h hb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* u = rdy and h = nor(rb, hb): the push-pull unbalance runs only once the bias is up, so with en
* low (rdy low) there is no path from vdd through the outputs; ub = not u
XMn1 un rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMn2 u hb un vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMn3 u rb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMn4 u hb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMn5 ub u vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMn6 ub u vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* --- shunt: ~10 kOhm in all (rhigh 6.8k between transmission gates of ~1.5 kOhm at the 0.7 V
* common mode): per side R || Rsh/2 ~ 0.11 R, so the held ring's loop gain is ~0.7 and its
* slowest pole decays in ~0.3 us (a 30 kOhm shunt left it ringing for ~0.7 us)
XMsp1 o1p h sa vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsp2 o1p hb sa vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRsh sa sb vss rhigh w=1u l=5u b=0
XMsn1 o1n h sb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsn2 o1n hb sb vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* --- unbalance, push-pull so the common mode is left alone: ~2.1 uA into o1p from vdd through
* 240 kOhm and ~2.1 uA out of o1n through 330 kOhm (rhigh). Each side also carries the other
* side's device as a twin with its gate off, for equal load
XMup o1p ub uap vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRup uap vdd vss rhigh w=0.5u l=176u b=0
XMun o1n u uan vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRun uan vss vss rhigh w=0.5u l=242u b=0
XMtp o1n vdd utp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRtp utp vdd vss rhigh w=0.5u l=176u b=0
XMtn o1p vss utn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRtn utn vss vss rhigh w=0.5u l=242u b=0
.ends pr_kick
