gingham-lna 1.5 GHz tone after the supply ramp, high-gain mode, mid-code
.include cells/lna.sp
* the corners at 40 us force short steps where the tone and the pacer start
vdd vdd 0 pwl(0 0 1u {vdd} 40u {vdd} 40.0001u {vdd})
ib vdd ibias pwl(0 0 1u 100u)
rhg vdd hg 1k
rt2 vdd t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

* -40 dBm available from 100 ohm
vin sp sn dc 0 sin(0 8.944m 1.5g 40u)
rsp sp inp 50
rsn sn inn 50
cpp inp 0 150f
cpn inn 0 150f
xdut vdd 0 inp inn outp outn ibias hg t2 t1 t0 lna
rload outp outn 600 noisy=0
cload outp outn 100f

* ngspice keeps one maximum step for the whole run, so this isolated 6 GHz pacer holds the step
* near 6 ps once the tone is on while the settling part runs at 50 ns
vpace pace 0 sin(0 1 6g 40u)
cpace pace 0 1n

.control
set watch = ( inp inn outp outn xdut.xp.x xdut.xp.xff.g4a xdut.xp.xff.g4b xdut.xp.xff.so xdut.xp.vinj xdut.xp.xfb.g3 xdut.xp.xadd.g5 xdut.xp.xadd.s5 xdut.xp.nb xdut.xp.vbp xdut.xp.vg4 xdut.xp.vcas xdut.xp.vcas4 xdut.xp.vo )
save $watch
tran 10p 40.02u 0 50n uic

* settling to the level before the tone
let n = length(time)
let before = time lt 40u
let last = mean(before)*n - 1
let settle_us = 0
set slowest = none
foreach node $watch
  let wave = v({$node})
  let off = abs(wave - wave[last])
  let coarse = 1e6*vecmax(time*before*(off gt 1e-2))
  let fine = 1e6*vecmax(time*before*(off gt 1e-3))
  echo "$node within 10 mV from $&coarse us, within 1 mV from $&fine us"
  if fine > settle_us
    let settle_us = fine
    set slowest = $node
  end
end
echo "every node is within 1 mV from $&settle_us us, the last being $slowest"
echo "settle_us = $&settle_us"

* fourier over periods 10 to 30 of the tone
let omega = 2*pi*1.5e9
let t1 = 40u + 10/1.5e9
let t2 = time[n - 1]
let head = time[0, n - 2]
let tail = time[1, n - 1]
let weight = (tail - head)*(head ge t1)/2
let vout = v(outp) - v(outn)
let vpin = v(inp) - v(inn)
let cosine = cos(omega*time)
let sine = sin(omega*time)
let out_cos = vout*cosine
let out_sin = vout*sine
let pin_cos = vpin*cosine
let pin_sin = vpin*sine
let out_re = mean(weight*(out_cos[0, n - 2] + out_cos[1, n - 1]))*(n - 1)
let out_im = mean(weight*(out_sin[0, n - 2] + out_sin[1, n - 1]))*(n - 1)
let pin_re = mean(weight*(pin_cos[0, n - 2] + pin_cos[1, n - 1]))*(n - 1)
let pin_im = mean(weight*(pin_sin[0, n - 2] + pin_sin[1, n - 1]))*(n - 1)
let span = t2 - t1
let out_amp_mv = 2e3*sqrt(out_re^2 + out_im^2)/span
let pin_amp_mv = 2e3*sqrt(pin_re^2 + pin_im^2)/span
let periods = span*1.5e9
let step_ps = 1e12*span/mean(head ge t1)/(n - 1)
echo "tone window: $&periods periods, mean step $&step_ps ps"
echo "out_amp_mv = $&out_amp_mv"
echo "pin_amp_mv = $&pin_amp_mv"
* gain only from a bias settled 2 us before the tone
if settle_us < 38
  let gain_hg_db = 20*log10(out_amp_mv/pin_amp_mv)
  echo "gain_hg_db = $&gain_hg_db"
else
  echo "error: the bias was still moving at $&settle_us us, so no gain is reported"
end
.endc
.end
