gingham-lna noise figure, high-gain mode, every trim code
.include cells/lna.sp
.param bit2=0 bit1=0 bit0=0 tsource=0
vdd vdd 0 {vdd}
ib vdd ibias 100u
rhg vdd hg 1k
vt2 t2s 0 {bit2*vdd}
rt2 t2s t2 1k
vt1 t1s 0 {bit1*vdd}
rt1 t1s t1 1k
vt0 t0s 0 {bit0*vdd}
rt0 t0s t0 1k
vin sp sn dc 0 ac 1
rsp sp inp 50 dtemp={tsource}
rsn sn inn 50 dtemp={tsource}
cpp inp 0 150f
cpn inn 0 150f
xdut vdd 0 inp inn outp outn ibias hg t2 t1 t0 lna
* the inputs are biased through 40 kohm, so where the operating point fails to converge, ngspice's
* transient fallback leaves them near 0 V. A guess at their level keeps it out of that.
.nodeset v(inp)=0.6 v(inn)=0.6
rload outp outn 600 noisy=0
cload outp outn 100f
.control
set wr_singlescale
set wr_vecnames
set filetype=ascii

* source resistors at 290 K
* an expression in temper on the resistor line would turn it into a b-source, so the offset is
* read from the set-up circuit and passed in as a parameter
op
let shift = 16.85 - @rsp[temp]
alterparam tsource = $&shift

foreach code 0 1 2 3 4 5 6 7
  let msb = floor($code/4)
  let mid = floor(($code - 4*msb)/2)
  let lsb = $code - 4*msb - 2*mid
  alterparam bit2 = $&msb
  alterparam bit1 = $&mid
  alterparam bit0 = $&lsb
  reset
  noise v(outp,outn) vin lin 18 0.8e9 2.5e9 1
  let spectrum = 2*$code + 1
  setplot noise$&spectrum
  * $code.txt would read as a variable named code.txt
  wrdata noise_code$code[0].txt onoise_spectrum inoise_spectrum onoise_rsp onoise_rsn
end

* device contributions at mid-code
* per-source names hold spaces and repeats, which wrdata cannot label, so this plot goes to a rawfile
alterparam bit2 = 1
alterparam bit1 = 0
alterparam bit0 = 0
reset
noise v(outp,outn) vin lin 1 1.5e9 1.5e9 1
setplot noise17
write noise_contributions.raw
.endc
.end
