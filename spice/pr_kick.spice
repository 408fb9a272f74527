* pr_kick
.subckt pr_kick vdd vss rdy o1p o1n

* RDY INVERSE
XMa1 rb rdy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMa2 rb rdy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* HOLD DELAY
* Rd ~3 MOhm (rhigh, 2120 squares) into Cd 1.0 pF (MIM): the hold ends ~1.9 us after rdy at tt
* and ~1.0 us at ff, 85 C
* The PMOS charges Cd only while rdy is high and the NMOS empties it at once when rdy falls, so a
* re-enable re-arms the hold.
XMc1 cr rb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRd cr c vss rhigh w=0.5u l=1060u b=0
XCd c vss cap_cmim w=26u l=26u
XMc2 c rb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* HOLD LEVEL
* three inverters, the first long (4u) for a small crossing current on the slow ramp and a small
* leakage with en low
* Every PMOS that is off with en low is 0.5u long: at ff, 85 C a 0.13u device leaks 4.2 nA a um
* and a 0.5u one 0.32 nA.
XMb1 hx c vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMb2 hx c vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd1 hb hx vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd2 hb hx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMf1 h hb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMf2 h hb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* UNBALANCE ENABLE
* u = rdy and h (a NOR of rb and hb). The unbalance runs only once the bias is up, so with en low
* no current flows from vdd through the outputs.
XMn1 un rb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMn2 u hb un vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMn3 u rb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMn4 u hb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMn5 ub u vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMn6 ub u vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SHUNT
* ~10 kOhm across stage 1's outputs, rhigh ~7 kOhm between two transmission gates. The held ring's
* loop gain falls to ~0.7, so it cannot oscillate, and its slowest pole decays in ~0.3 us.
XMsp1 o1p h sa vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsp2 o1p hb sa vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRsh sa sb vss rhigh w=1u l=5u b=0
XMsn1 o1n h sb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsn2 o1n hb sb vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* UNBALANCE
* push-pull so the common mode is left alone: ~1 uA into o1p through ~0.5 MOhm of rhigh and ~1 uA
* out of o1n through ~0.7 MOhm
* Each side also carries the other side's device as a twin with its gate off, so both outputs see
* the same load.
XMup o1p ub uap vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRup uap vdd vss rhigh w=0.5u l=176u b=0
XMun o1n u uan vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRun uan vss vss rhigh w=0.5u l=242u b=0
XMtp o1n vdd utp vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRtp utp vdd vss rhigh w=0.5u l=176u b=0
XMtn o1p vss utn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRtn utn vss vss rhigh w=0.5u l=242u b=0
.ends pr_kick
