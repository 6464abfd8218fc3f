gingham-lna pair output level and supply current, hg at mid-code, from the drawn pair
.include cells/lna.sp
vdd vdd 0 {vdd}
ib vdd ibias 100u
rhg vdd hg 1k
rt2 vdd t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
rsp inp 0 50
rsn inn 0 50
cpp inp 0 150f
cpn inn 0 150f
xdut vdd 0 inp inn outp outn ibias hg t2 t1 t0 lna
rload outp outn 600 noisy=0
cload outp outn 100f
.control
save outp outn vdd vdd#branch
* settled level over the last microsecond, after the operating point
tran 10n 20u 0 100n
let mean = (v(outp) + v(outn)) / 2
let supply_current = -vdd#branch
meas tran out_mean avg mean from=19u to=20u
meas tran idd avg supply_current from=19u to=20u
let supply = v(vdd)[0]
let out_pct = 100 * out_mean / supply
let idd_ma = 1000 * idd
echo "out_pct = $&out_pct"
echo "idd_ma = $&idd_ma"
.endc
.end
