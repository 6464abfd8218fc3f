.subckt lna_fb vdd vss x in hgb vbs3 vbin v3

* follower gate coupling
XC3 x g3 cap_cmim w=30u l=30u
* 250 kohm puts this high-pass near 0.5 MHz, far below C_F's, because the two together
* gave the input a negative resistance up to 9 MHz
XRG3 v3 g3 vss rhigh w=0.5u l=84.5u

* follower and sinks
XM3 vdd g3 s3 vss sg13_lv_nmos w=36u l=0.13u ng=6
XMS1 s3 vbs3 vss vss sg13_lv_nmos w=64u l=0.5u ng=16
XMS2 s3 vbs3 e3 vss sg13_lv_nmos w=80u l=0.5u ng=16
XSS2 e3 hgb vss vss sg13_lv_nmos w=60u l=0.13u ng=12

* feedback resistor, first part shorted in lg
* 1.8 um lowers r_f, which the match at the band edge needs
XRF1 s3 f1 vss rppd w=4u l=1.8u
XRF2 f1 f2 vss rppd w=10u l=0.5u
* 150 fF across rf1 puts a lead in the feedback near 5 GHz, which holds the hg match against x's pole at
* ss hot for less noise than a shorter rf1; bottom plate on the follower's source
XCL f1 s3 cap_cmim w=10u l=10u
XSF s3 hgb f1 vss sg13_lv_nmos w=100u l=0.13u ng=20

* feedback coupling, top plates on the input
XCF1 in f2 cap_cmim w=30u l=30u
XCF2 in f2 cap_cmim w=30u l=30u
XCF3 in f2 cap_cmim w=30u l=30u
XCF4 in f2 cap_cmim w=30u l=30u
XCF5 in f2 cap_cmim w=30u l=30u
XCF6 in f2 cap_cmim w=30u l=30u

* input gate bias
XRB vbin in vss rhigh w=0.5u l=13.4u
.ends lna_fb
