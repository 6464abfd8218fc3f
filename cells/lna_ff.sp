.subckt lna_ff vdd vss in out sense vcas4 vo vbp

* feed-forward device and cascode
XCG in g4 cap_cmim w=90u l=90u
* 12 pF, over 10 times Cgs4 + 2 Cgd4
XM4 d4 g4 vss vss sg13_lv_nmos w=400u l=0.13u ng=80
* gm4 about 69 mS at 6 mA, mid-code, wide for a low Vdsat
XM4C out vcas4 d4 vss sg13_lv_nmos w=200u l=0.13u ng=40

* servo amplifier
XPT tail vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
* two reference units, 100 uA
XP1 m sense tail vdd sg13_lv_pmos w=40u l=0.13u ng=8
XP2 so vo tail vdd sg13_lv_pmos w=40u l=0.13u ng=8
XN1 m m vss vss sg13_lv_nmos w=2u l=0.5u
XN2 so m vss vss sg13_lv_nmos w=2u l=0.5u
XRG so g4 vss rhigh w=0.5u l=135u
* 400 kohm with C_G makes the servo's dominant pole, about 50 kHz

* wire loads
XCG4 g4 vss cparasitic c=20f
XCD4 d4 vss cparasitic c=10f
.ends lna_ff
