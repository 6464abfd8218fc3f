.include lna_in.sp
.include lna_fb.sp
.include lna_ff.sp
.include lna_add.sp
.include lna_trim.sp

.subckt lna_half vdd vss in out ra rb ibias hg t2 t1 t0
Xin vdd vss in x hg vcas vbp lna_in
Xfb vdd vss x in hgb nb vbin v3 lna_fb
Xff vdd vss in out out vcas4 vo vbp lna_ff
Xadd vdd vss x out ra rb hgb vb5 lna_add
Xtrim vdd vss ibias t2 t1 t0 hg hgb out vbin vcas vbp nb vb5 vo vcas4 v3 lna_trim

* cascode gate decoupling
XCV vcas vss cap_cmim w=26u l=26u
XCV4 vcas4 vss cap_cmim w=26u l=26u

* wire loads
XCIN in vss cparasitic c=40f
.ends lna_half
