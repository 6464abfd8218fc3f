gingham-lna ac gain, both modes, every trim code
.include cells/lna.sp
.param hgsel=1 bit2=0 bit1=0 bit0=0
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
vin sp sn dc 0 ac 1
rsp sp inp 50
rsn sn inn 50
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

* the trim procedure picks a code per mode, so the step is bounded over every pair of codes
let hgmin = vector(8)
let hg15 = vector(8)
let lg15 = vector(8)
op
echo "inp_dc_v = $&v(inp)"
setplot const
foreach mode 1 0
  foreach code 0 1 2 3 4 5 6 7
    let msb = floor($code/4)
    let mid = floor(($code - 4*msb)/2)
    let lsb = $code - 4*msb - 2*mid
    alterparam hgsel=$mode
    alterparam bit2=$&msb
    alterparam bit1=$&mid
    alterparam bit0=$&lsb
    reset
    ac lin 69 0.8e9 2.5e9
    let gain = db(v(outp,outn)/v(inp,inn))
    meas ac gmin min gain
    meas ac g15 find gain at=1.5e9
    if $mode = 1
      let const.hgmin[$code] = gmin
      let const.hg15[$code] = g15
    else
      let const.lg15[$code] = g15
    end
    * every hg code for the agreement bench, which takes the least gain from the files
    if $mode = 1
      wrdata gain_hg_code$code[0].txt gain
    end
    if $mode = 0
      if $code = 4
        wrdata gain_lg_code4.txt gain
      end
    end
    setplot const
  end
end
print hg15 lg15 hgmin
let gain_hg_db = vecmin(hgmin)
let step_low = vecmin(hg15) - vecmax(lg15)
let step_high = vecmax(hg15) - vecmin(lg15)
let step_mid = hg15[4] - lg15[4]
let gain_mid = hgmin[4]
echo "gain_hg_db = $&gain_hg_db"
echo "gain_hg_mid_db = $&gain_mid"
echo "step_mid_db = $&step_mid"
echo "step_db = $&step_low"
echo "step_db = $&step_high"
.endc
.end
