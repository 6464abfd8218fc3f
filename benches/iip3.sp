gingham-lna two-tone intermodulation, high-linearity mode, trim codes 0, 4 and 7
.include cells/lna.sp
.param emf=15.905m bit2=1 bit1=0 bit0=0
vdd vdd 0 {vdd}
ib vdd ibias 100u
rhg 0 hg 1k
vt2 t2s 0 {bit2*vdd}
rt2 t2s t2 1k
vt1 t1s 0 {bit1*vdd}
rt1 t1s t1 1k
vt0 t0s 0 {bit0*vdd}
rt0 t0s t0 1k

* two tones in series, -35 and -25 dBm available each from 100 ohm
* iip3_measure in the [vars] of signoff/lna.toml repeats both emf values and the settling time, so change them there too
vtone1 sp sm dc 0 sin(0 {emf} 2.10e9)
vtone2 sm sn dc 0 sin(0 {emf} 2.18e9)
rsp sp inp 50
rsn sn inn 50
cpp inp 0 150f
cpn inn 0 150f
xdut vdd 0 inp inn outp outn ibias hg t2 t1 t0 lna
rload outp outn 600 noisy=0
cload outp outn 100f

.control
set wr_singlescale
set wr_vecnames

* the tones start from the operating point and have 20 ns to settle, then exactly one 50 ns
* period of the 20 MHz grid (both tones and both IM3 products) is kept
* the trim procedure picks the lg code on its own, so both ends of the range are run as well
foreach code 0 4 7
  let msb = floor($code/4)
  let mid = floor(($code - 4*msb)/2)
  let lsb = $code - 4*msb - 2*mid
  alterparam bit2 = $&msb
  alterparam bit1 = $&mid
  alterparam bit0 = $&lsb
  alterparam emf = 15.905m
  reset
  save outp outn
  tran 2p 70n 18n 2p
  let vout = v(outp,outn)
  wrdata iip3_low_code$code[0].txt vout

  alterparam emf = 50.297m
  reset
  save outp outn
  tran 2p 70n 18n 2p
  let vout = v(outp,outn)
  wrdata iip3_high_code$code[0].txt vout
  setplot const
end
.endc
.end
