* pr_kick_load
.subckt pr_kick_load vdd vss o1p o1n

* SHUNT, OFF
XMsp1 o1p vss sa vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsp2 o1p vdd sa vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRsh sa sb vss rhigh w=1u l=5u b=0
XMsn1 o1n vss sb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsn2 o1n vdd sb vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* UNBALANCE, OFF
* pr_kick's four unbalance devices and their resistors, gates off, the PMOS 0.5u long as there
XMup o1p vdd uap vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRup uap vdd vss rhigh w=0.5u l=176u b=0
XMun o1n vss uan vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRun uan vss vss rhigh w=0.5u l=242u b=0
XMtp o1n vdd utp vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRtp utp vdd vss rhigh w=0.5u l=176u b=0
XMtn o1p vss utn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRtn utn vss vss rhigh w=0.5u l=242u b=0
.ends pr_kick_load
