gingham-lna production trim, one mode, every trim code: 1.5 GHz tone and output noise
.param hgsel=1 bit2=0 bit1=0 bit0=0 tsource=0 emf=8.944m
vdd vdd 0 {vdd}
ib vdd ibias 100u
vhg hgs 0 {hgsel*vdd}
rhg hgs hg 1k
vt2 t2s 0 {bit2*vdd}
rt2 t2s t2 1k
vt1 t1s 0 {bit1*vdd}
rt1 t1s t1 1k
vt0 t0s 0 {bit0*vdd}
rt0 t0s t0 1k

* the tone for the transient, the unit source for .noise
vin sp sn dc 0 ac 1 sin(0 {emf} 1.5e9)
rsp sp inp 50 dtemp={tsource}
rsn sn inn 50 dtemp={tsource}
cpp inp 0 150f
cpn inn 0 150f
xdut vdd 0 inp inn outp outn ibias hg t2 t1 t0 lna
rload outp outn 600 noisy=0
cload outp outn 100f

.control
set wr_singlescale
set wr_vecnames
option noinit

* mode and tone level come from the command line: ngspice -D mode=hg -D emf=8.944e-3
strcmp high $mode hg
strcmp low $mode lg
if $high = 0
  alterparam hgsel = 1
else
  if $low = 0
    alterparam hgsel = 0
  else
    echo "error: mode is $mode, hg or lg expected"
    quit 1
  end
end
alterparam emf = $emf

* source resistors at 290 K, as in benches/noise.sp
op
let shift = 16.85 - @rsp[temp]
alterparam tsource = $&shift

* output noise with the input terminated in 100 ohm
* ngspice's devices are silent in a transient, so the noise comes from .noise and the tone
* from the transient below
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
  wrdata trim_noise_$mode[0]_code$code[0].txt onoise_spectrum inoise_spectrum onoise_rsp onoise_rsn
end

* tone from the operating point, 1 ns to settle and three periods to fit
* the save list outlives reset and would starve .noise, so the transients come last
* earlier plots are dropped so that a failed transient leaves no waveform to write
save outp outn
foreach code 0 1 2 3 4 5 6 7
  let msb = floor($code/4)
  let mid = floor(($code - 4*msb)/2)
  let lsb = $code - 4*msb - 2*mid
  alterparam bit2 = $&msb
  alterparam bit1 = $&mid
  alterparam bit0 = $&lsb
  reset
  destroy all
  tran 5p 3n 0 5p
  let vout = v(outp,outn)
  wrdata trim_tone_$mode[0]_code$code[0].txt vout
end
.endc
.end
