.include lna_half.sp

.subckt lna vdd vss inp inn outp outn ibias hg t2 t1 t0
Xp vdd vss inp outp rp rn ibias hg t2 t1 t0 lna_half
Xn vdd vss inn outn rn rp ibias hg t2 t1 t0 lna_half
.ends lna
