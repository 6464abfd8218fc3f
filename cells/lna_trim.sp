.subckt lna_trim vdd vss ibias t2 t1 t0 hg hgb vbin vcas vcash vcasl vcas4 vcas4h vg4 vg4b vo vbl nb v3 vbp ns

* reference diode and filtered nmos line
* the line filters use rppd, because with rhigh the dc solver found a false operating point with nb near 10 V
XMR ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u
XRNB ibias nb vss rppd w=0.5u l=58u
XCNB nb vss cap_cmim w=26u l=26u

* pmos line, units of four 2 um by 0.5 um fingers at 12.5 uA, near weak inversion for a low V_DSsat
* each replica is fed from a whole number of units
XNP pd nb vss vss sg13_lv_nmos w=4u l=0.5u
XMP pd pd vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16
XRPB pd vbp vss rppd w=0.5u l=58u
XCPB vbp vdd cap_cmim w=26u l=26u

* input device replica at 1:40
* the replicas are diodes, because a cascoded replica left no room at ff hot 1.14 V and held the currents
* no closer over the corners
XPB1 vbin vbp vdd vdd sg13_lv_pmos w=52u l=0.5u ng=26
XN1R vbin vbin vss vss sg13_lv_nmos w=5u l=0.13u

* cascode gate line
* the cascode gates sit within 0.19 V of vdd at ss hot, so their feeds run in deep weak inversion
* from a line of their own
XNPC pc nb vss vss sg13_lv_nmos w=4u l=0.5u
XMPC pc pc vdd vdd sg13_lv_pmos w=640u l=0.5u ng=160
XRPC pc vbpc vss rppd w=0.5u l=58u
XCPC vbpc vdd cap_cmim w=20u l=20u

* cascode gates
* each diode runs denser than its cascode over a small rppd drop, so d1 and d4 rise with V_DSsat when hot
* instead of following the rppd corner alone
XPB2 vcas vbpc vdd vdd sg13_lv_pmos w=320u l=0.5u ng=80
XNB2 vcas vcas sc vss sg13_lv_nmos w=0.4u l=0.13u
XRB2 sc vss vss rppd w=1u l=16u
XPB3 vcas4 vbpc vdd vdd sg13_lv_pmos w=320u l=0.5u ng=80
XNB3 vcas4 vcas4 sc4 vss sg13_lv_nmos w=0.4u l=0.13u
XRB3 sc4 vss vss rppd w=1u l=16.8u

* feed-forward replica and trim, M4 at 1:80
* 22 base quarter-units and 1, 2, 4 code quarter-units, so code 4 gives 6.5 mA in M4 and the codes span
* 0.85 to 1.12 of it
XPT vg4 vbp vdd vdd sg13_lv_pmos w=44u l=0.5u ng=44
XPT0 vg4 g0 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
XPT1 vg4 g1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4
XPT2 vg4 g2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8
XN4R vg4 vg4 vss vss sg13_lv_nmos w=4u l=0.13u

* code switches on the unit gates
XT0 g0 t0 vbp vss sg13_lv_nmos w=1u l=0.13u
XU0 g0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XT1 g1 t1 vbp vss sg13_lv_nmos w=1u l=0.13u
XU1 g1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XT2 g2 t2 vbp vss sg13_lv_nmos w=1u l=0.13u
XU2 g2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XCK0 g0 vdd cap_cmim w=10u l=10u
XCK1 g1 vdd cap_cmim w=10u l=10u
XCK2 g2 vdd cap_cmim w=10u l=10u

* output level at half scale
* 0.245 of the supply, so out sits 1 % under half of vdd and keeps the injector's headroom with the supply
XRO1 vdd vo vss rhigh w=0.5u l=60u
XRO2 vo vss vss rhigh w=0.5u l=19.5u
XCVO vo vss cap_cmim w=20u l=20u

* follower gate level
XNG3 v3 nb vss vss sg13_lv_nmos w=4u l=0.5u
XRG3 vdd v3 vss rppd w=1u l=4.4u

* adder sink line: a reference unit over 0.1 V of rppd, fed from the pmos line and filtered like nb
XPNS nsd vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=15
XNS nsd nsd ens vss sg13_lv_nmos w=4u l=0.5u
XRNS ens vss vss rppd w=1u l=7.33u
XRNF nsd ns vss rppd w=0.5u l=58u
XCNS ns vss cap_cmim w=26u l=26u

* bleed gate line, the bleed at 1:24
XNBL vbl nb vss vss sg13_lv_nmos w=4u l=0.5u
XPBL vbl vbl vdd vdd sg13_lv_pmos w=2u l=0.3u

* mode lines: transmission gate from the bias, and a clamp that turns the unit off
XSHN vcas hg vcash vss sg13_lv_nmos w=1u l=0.13u
XSHP vcas hgb vcash vdd sg13_lv_pmos w=2u l=0.13u
XSHC vcash hgb vss vss sg13_lv_nmos w=1u l=0.13u
XSLN vcas hgb vcasl vss sg13_lv_nmos w=1u l=0.13u
XSLP vcas hg vcasl vdd sg13_lv_pmos w=2u l=0.13u
XSLC vcasl hg vss vss sg13_lv_nmos w=1u l=0.13u
XS4HN vcas4 hg vcas4h vss sg13_lv_nmos w=1u l=0.13u
XS4HP vcas4 hgb vcas4h vdd sg13_lv_pmos w=2u l=0.13u
XS4HC vcas4h hgb vss vss sg13_lv_nmos w=1u l=0.13u
XS4BN vg4 hg vg4b vss sg13_lv_nmos w=1u l=0.13u
XS4BP vg4 hgb vg4b vdd sg13_lv_pmos w=2u l=0.13u
XS4BC vg4b hgb vss vss sg13_lv_nmos w=1u l=0.13u

* cascode and bleed gate decoupling
XCBL vbl vdd cap_cmim w=20u l=20u
XCV vcas vss cap_cmim w=20u l=20u
XCVH vcash vss cap_cmim w=20u l=20u
XCVL vcasl vss cap_cmim w=20u l=20u
XCV4 vcas4 vss cap_cmim w=20u l=20u
XCV4H vcas4h vss cap_cmim w=20u l=20u

* mode inverter
XIP hgb hg vdd vdd sg13_lv_pmos w=4u l=0.13u
XIN hgb hg vss vss sg13_lv_nmos w=2u l=0.13u
.ends lna_trim
