gingham-lna ac gain, both modes, mid-code
.include cells/lna.sp
.param hgv={vdd}
vdd vdd 0 {vdd}
ib vdd ibias 100u
vhg hgs 0 {hgv}
rhg hgs hg 1k
rt2 vdd t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
vin sp sn dc 0 ac 1
rsp sp inp 50
rsn sn inn 50
cpp inp 0 150f
cpn inn 0 150f
xdut vdd 0 inp inn outp outn ibias hg t2 t1 t0 lna
rload outp outn 600 noisy=0
cload outp outn 100f
.control
ac lin 171 0.8e9 2.5e9
let gain = db(v(outp,outn)/v(inp,inn))
meas ac gain_hg_db min gain
meas ac hg15 find gain at=1.5e9
alterparam hgv=0
reset
ac lin 171 0.8e9 2.5e9
let gain = db(v(outp,outn)/v(inp,inn))
meas ac lg15 find gain at=1.5e9
let step_db = ac1.hg15 - ac2.lg15
echo "step_db = $&step_db"
.endc
.end
