.subckt lna_add vdd vss x out v3 ns

* adder follower
XCA x g5 cap_cmim w=30u l=30u
XRG5 v3 g5 vss rhigh w=0.5u l=84.5u
* 40 um, because its gate is a load on x
XM5 vdd g5 s5 vss sg13_lv_nmos w=40u l=0.13u ng=8
* 12 reference units, 0.6 mA, which brings gm4/gm5 toward the cancelling balance
* 0.1 V of degeneration, so its channel noise on out is a third of an undegenerated sink's
XMS5 s5 ns es5 vss sg13_lv_nmos w=48u l=0.5u ng=12
XRE5 es5 vss vss rppd w=10u l=6.07u

* coupling to out, top plates on out
* the follower's source keeps its own level, so M5 needs no gate above vdd at ss cold
XCC1 out s5 cap_cmim w=30u l=30u
XCC2 out s5 cap_cmim w=30u l=30u
XCC3 out s5 cap_cmim w=30u l=30u
XCC4 out s5 cap_cmim w=30u l=30u
XCC5 out s5 cap_cmim w=30u l=30u
XCC6 out s5 cap_cmim w=30u l=30u
.ends lna_add
