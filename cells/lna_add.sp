.subckt lna_add vdd vss x out ra rb hgb vb5

* adder follower
XCA x g5 cap_cmim w=36u l=36u
* 2 pF, over 20 times the follower's gate load
XRG5 vb5 g5 vss rhigh w=0.5u l=16.8u
XM5 vdd g5 out vss sg13_lv_nmos w=60u l=0.13u ng=12
* the density of the vb5 replica, gm5 near gm4 / 8

* lg output resistor
XRO out ra vss rppd w=16u l=0.5u
* 12 ohm a side, with the switches about 60 ohm across the pair
XSO ra hgb rb vss sg13_lv_nmos w=40u l=0.13u ng=8
* each half's switch sits between both halves' resistor ends, so the pair shares two parallel switches

* wire loads
XCOUT out vss cparasitic c=30f
XCG5 g5 vss cparasitic c=10f
.ends lna_add
