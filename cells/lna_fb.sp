.subckt lna_fb vdd vss x in hgb vbs3 vbin v3

* follower gate coupling
XC3 x g3 cap_cmim w=36u l=36u
* 2 pF, over 30 times the follower's gate load
XRG3 v3 g3 vss rhigh w=0.5u l=84.5u
* 250 kohm puts this high-pass near 0.3 MHz, far below C_F's, because the two together
* gave the input a negative resistance up to 9 MHz

* follower and sinks
XM3 vdd g3 s3 vss sg13_lv_nmos w=30u l=0.13u ng=6
* small, because its gate loads x, so b is near 0.6
XMS1 s3 vbs3 vss vss sg13_lv_nmos w=80u l=0.5u ng=16
* 20 reference units, 1 mA
XMS2 s3 vbs3 e3 vss sg13_lv_nmos w=40u l=0.5u ng=8
XSS2 e3 hgb vss vss sg13_lv_nmos w=40u l=0.13u ng=8
* second sink of 0.5 mA, on in lg only

* feedback resistor, first part shorted in lg
XRF1 s3 f1 vss rppd w=4u l=1.43u
XRF2 f1 f2 vss rppd w=4u l=0.95u
* 185 ohm in hg, about 95 ohm in lg
XSF s3 hgb f1 vss sg13_lv_nmos w=100u l=0.13u ng=20
XCF f2 in cap_cmim w=82u l=82u
* 10 pF, 20 ohm at 0.8 GHz

* input gate bias
XRB vbin in vss rhigh w=0.5u l=13.4u
* 40 kohm, far above the source

* wire loads
XCS3 s3 vss cparasitic c=15f
XCG3 g3 vss cparasitic c=10f
XCF2 f2 vss cparasitic c=20f
.ends lna_fb
