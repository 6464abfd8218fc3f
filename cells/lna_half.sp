.include lna_in.sp
.include lna_fb.sp
.include lna_ff.sp
.include lna_add.sp
.include lna_trim.sp

.subckt lna_half vdd vss in fb out sense ibias hg t2 t1 t0
Xin vdd vss in x vcas vcash vcasl vbl lna_in
Xfb vdd vss x fb hgb nb vbin v3 lna_fb
Xff vdd vss in out sense hg hgb vcas4 vcas4h vg4 vg4b vo vinj vbp nb lna_ff
Xadd vdd vss x out v3 ns lna_add
Xtrim vdd vss ibias t2 t1 t0 hg hgb vbin vcas vcash vcasl vcas4 vcas4h vg4 vg4b vo vbl nb v3 vbp ns lna_trim
.ends lna_half
