.subckt lna_in vdd vss in x hg vcas vbleed

* cascoded input device
* junction areas and perimeters are computed by the kit model (as = 0) in every cell
XM1 d1 in vss vss sg13_lv_nmos w=200u l=0.13u ng=40
* gm1 about 34 mS at 3.2 mA, the density of the vbin replica
XM2 x vcas d1 vss sg13_lv_nmos w=70u l=0.13u ng=14
* narrow, because its drain loads x

* load, upper part shorted in lg
XRU vdd mid vss rppd w=4u l=2.27u
XRL mid x vss rppd w=4u l=1.82u
XSL mid hg vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12
* ron about 15 ohm at vsg = vdd, so lg keeps A near 3

* bleed
XMB x vbleed vdd vdd sg13_lv_pmos w=110u l=0.2u ng=22
* about 1.4 mA, so R_L carries 1.8 mA and x sits near 0.63 V

* wire loads
XCX x vss cparasitic c=25f
XCD d1 vss cparasitic c=10f
.ends lna_in
