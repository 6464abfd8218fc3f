.include lna_half.sp

.subckt lna vdd vss inp inn outp outn ibias hg t2 t1 t0
* feedback returns and servo inputs are joined here, so the loop bench can break them
Xp vdd vss inp inp outp outp ibias hg t2 t1 t0 lna_half
Xn vdd vss inn inn outn outn ibias hg t2 t1 t0 lna_half
.ends lna
