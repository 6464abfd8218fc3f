gingham-lna loop gains by Tian probes, feedback return and servo input
.include cells/lna.sp
.param hgsel=1 bit2=1 bit1=0 bit0=0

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

* open input but for the pad, the worst passive source for both loops
cpp inp 0 150f
cpn inn 0 150f
* the pair as cells/lna.sp joins it, with the loop breaks opened
xp vdd 0 inp retp outp sensep ibias hg t2 t1 t0 lna_half
xn vdd 0 inn retn outn sensen ibias hg t2 t1 t0 lna_half
rload outp outn 600 noisy=0
cload outp outn 100f

* each voltage probe has its plus end on the loaded side, each current probe feeds the driving side
vfbp inp retp dc 0 ac 0
ifbp 0 retp dc 0 ac 0
vfbn inn retn dc 0 ac 0
ifbn 0 retn dc 0 ac 0
vsvp sensep outp dc 0 ac 0
isvp 0 outp dc 0 ac 0
vsvn sensen outn dc 0 ac 0
isvn 0 outn dc 0 ac 0

.control
* feedback loop in hg at mid-code, then the servo in both modes at codes 0 and 7
compose case_fb values 1 0 0 0 0
compose case_hg values 1 1 1 0 0
compose case_code values 4 0 7 0 7
let pm_fb = 1e6
let pm_servo = 1e6
let valid = 1

foreach k 0 1 2 3 4
  let fb = const.case_fb[$k]
  let hg = const.case_hg[$k]
  let code = const.case_code[$k]
  set loop = sv
  set driver = outp
  set load = sensep
  if fb = 1
    set loop = fb
    set driver = retp
    set load = inp
  end
  set mode = lg
  if hg = 1
    set mode = hg
  end
  let msb = floor(code/4)
  let mid = floor((code - 4*msb)/2)
  let lsb = code - 4*msb - 2*mid
  alterparam hgsel = $&hg
  alterparam bit2 = $&msb
  alterparam bit1 = $&mid
  alterparam bit0 = $&lsb
  reset

  * the servo's inputs sit a few mV apart at a true operating point
  op
  let offset_mv = 1e3*(v(xp.xff.sf) - v(xp.vo))
  echo "$mode code $&code: out $&v(outp) V, servo inputs $&v(xp.xff.sf) and $&v(xp.vo) V"
  if abs(offset_mv) > 10
    echo "error: the servo inputs are $&offset_mv mV apart in $mode at code $&code, so the operating point is not trusted"
    let const.valid = 0
  end

  foreach angle 0 180
    set drive = cm
    if $angle = 180
      set drive = dm
    end
    save $driver $load i(v{$loop}p)
    alter @v{$loop}p[acmag] = 1
    alter @v{$loop}n[acmag] = 1
    alter @v{$loop}n[acphase] = $angle
    ac dec 40 10 100g
    set first = $curplot
    alter @v{$loop}p[acmag] = 0
    alter @v{$loop}n[acmag] = 0
    alter @i{$loop}p[acmag] = 1
    alter @i{$loop}n[acmag] = 1
    alter @i{$loop}n[acphase] = $angle
    ac dec 40 10 100g
    alter @i{$loop}p[acmag] = 0
    alter @i{$loop}n[acmag] = 0

    * double injection
    let tv = -{$first}.v($driver)/{$first}.v($load)
    let ti = -(i(v{$loop}p) + 1)/i(v{$loop}p)
    let gain = (tv*ti - 1)/(tv + ti + 2)

    * phase referred to the peak gain, crossings interpolated in log f
    let freq = real(frequency)
    let n = length(freq)
    let mag = db(gain)
    let top = vecmax(mag)
    let at_peak = mag ge top
    let phase = cph(gain)*180/pi
    let phase = phase - 360*nint(mean(phase*at_peak)/mean(at_peak)/360)
    let left = mag[0, n - 2]
    let right = mag[1, n - 1]
    let cross = abs((left ge 0) - (right ge 0))
    let ncross = nint(mean(cross)*(n - 1))
    let frac = left/(left - right + 1 - cross)
    let fc = freq[0, n - 2]*(freq[1, n - 1]/freq[0, n - 2])^frac
    let phase_cross = phase[0, n - 2] + (phase[1, n - 1] - phase[0, n - 2])*frac
    let margin = 180 - abs(phase_cross)
    let pm = vecmin(margin*cross + 1e6*(1 - cross))
    let fhigh = vecmax(fc*cross)/1e6
    let flow = vecmin(fc*cross + 1e30*(1 - cross))/1e6
    let at_10hz = mag[0]
    if ncross = 0
      echo "$loop $mode code $&code $drive: the loop gain never reaches unity (peak $&top dB), so this case has no phase margin"
    else
      echo "$loop $mode code $&code $drive: $&ncross unity crossings from $&flow to $&fhigh MHz, least margin $&pm deg, peak $&top dB, $&at_10hz dB at 10 Hz"
    end

    * the feedback loop is ac coupled, so its in-band value is the peak
    if fb = 1
      echo "fb_peak_{$drive}_db = $&top"
      if ncross > 0
        echo "fb_flow_{$drive}_mhz = $&flow"
        echo "fb_fhigh_{$drive}_mhz = $&fhigh"
        echo "pm_hg_{$drive}_deg = $&pm"
        if pm < const.pm_fb
          let const.pm_fb = pm
        end
      end
    else
      set digit = "$&code"
      set name = {$mode}_c{$digit}_{$drive}
      echo "servo_dc_{$name}_db = $&at_10hz"
      if ncross > 0
        echo "servo_fc_{$name}_mhz = $&fhigh"
        echo "pm_servo_{$name}_deg = $&pm"
        if pm < const.pm_servo
          let const.pm_servo = pm
        end
      end
    end
  end
end

if const.valid = 0
  echo "error: an operating point failed its check, so no phase margin is reported"
else
  if const.pm_fb < 1e6
    echo "pm_hg_deg = $&const.pm_fb"
  else
    echo "error: the feedback loop gain never reaches unity in either drive, so it has no phase margin to report"
  end
  if const.pm_servo < 1e6
    echo "pm_servo_deg = $&const.pm_servo"
  else
    echo "error: the servo loop gain never reaches unity in any case, so it has no phase margin to report"
  end
end
.endc
.end
