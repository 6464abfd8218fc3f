.subckt lna_trim vdd vss ibias t2 t1 t0 hg hgb out vbin vcas vbp nb vb5 vo vcas4 v3

* reference diode and filtered nmos line
XMR ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u
* half of the 100 uA bench current, 12.5 uA/um for a low Vdsat in the sinks
XRNB ibias nb vss rhigh w=0.5u l=33.7u
XCNB nb vss cap_cmim w=26u l=26u
* 100 kohm and 1 pF keep the reference diode's noise out of the 30x sink

* pmos line
XNP pd nb vss vss sg13_lv_nmos w=4u l=0.5u
XMP pd pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XRPB pd vbp vss rhigh w=0.5u l=33.7u
XCPB vbp vdd cap_cmim w=26u l=26u

* replicas at 18 uA/um
XPB1 vbin vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XNB1 vbin vbin vss vss sg13_lv_nmos w=2.8u l=0.13u
XPB2 vcas vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XNB2 vcas vcas sc vss sg13_lv_nmos w=2.8u l=0.13u
XRB2 sc vss vss rppd w=1u l=34.6u
* 9 kohm puts M1's drain 0.29 V up
XPB3 vcas4 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XNB3 vcas4 vcas4 sc4 vss sg13_lv_nmos w=2.8u l=0.13u
XRB3 sc4 vss vss rppd w=1u l=23.7u
* 6.2 kohm puts M4's drain 0.24 V up

* output level and adder replica
XPB4 vo vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XRB4 vo vss vss rppd w=1u l=27u
* 7 kohm sets out near 0.52 V, above both Vdsat of M4 and its cascode
XN5 p5 nb vss vss sg13_lv_nmos w=2.2u l=0.5u
* 27 uA, a 24th of I5
XP5 p5 p5 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XPB5 vb5 p5 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
* weak inversion, so the feed still works 0.1 V below vdd
XNB5 vb5 vb5 vo vss sg13_lv_nmos w=2.5u l=0.13u
XCB5 vb5 vss cap_cmim w=10u l=10u

* follower gate level
XNG3 v3 nb vss vss sg13_lv_nmos w=4u l=0.5u
XRG3 vdd v3 vss rppd w=1u l=7.47u
* 2 kohm holds M3's gate 0.1 V below vdd

* injector reference
XNI pr nb vss vss sg13_lv_nmos w=4u l=0.5u
XMI pr pr er vdd sg13_lv_pmos w=0.8u l=0.13u
XRI vdd er vss rppd w=1u l=15.2u
XRPI pr pinj vss rhigh w=0.5u l=16.8u
XCPI pinj vdd cap_cmim w=26u l=26u

* injector, base and binary fingers
* each finger is about 200 uA through 800 ohm of degeneration, so the injector's noise stays well under M4's
XJB out pinj eb vdd sg13_lv_pmos w=88u l=0.13u ng=22
XRJB vdd eb vss rppd w=22u l=2.8u
XJ0 out g0 e0 vdd sg13_lv_pmos w=4u l=0.13u
XRJ0 vdd e0 vss rppd w=1u l=2.83u
XJ1 out g1 e1 vdd sg13_lv_pmos w=8u l=0.13u ng=2
XRJ1 vdd e1 vss rppd w=2u l=2.82u
XJ2 out g2 e2 vdd sg13_lv_pmos w=16u l=0.13u ng=4
XRJ2 vdd e2 vss rppd w=4u l=2.81u

* code switches on the finger gates
XT0 g0 t0 pinj vss sg13_lv_nmos w=1u l=0.13u
XU0 g0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XT1 g1 t1 pinj vss sg13_lv_nmos w=1u l=0.13u
XU1 g1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XT2 g2 t2 pinj vss sg13_lv_nmos w=1u l=0.13u
XU2 g2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
* finger gate caps filter the switches' channel noise, which reached out through the largest finger
XCK0 g0 vdd cap_cmim w=18u l=18u
XCK1 g1 vdd cap_cmim w=18u l=18u
XCK2 g2 vdd cap_cmim w=18u l=18u

* mode inverter
XIP hgb hg vdd vdd sg13_lv_pmos w=4u l=0.13u
XIN hgb hg vss vss sg13_lv_nmos w=2u l=0.13u
.ends lna_trim
