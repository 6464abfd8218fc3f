gingham-lna four-port s-parameters, both modes, trim codes 0, 4 and 7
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

* ports stay in the circuit at dc, so each one is coupled through 1 uF
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
vp4 p4 0 dc 0 ac 1 portnum 4 z0 50
cb1 p1 inp 1u
cb2 p2 inn 1u
cb3 p3 outp 1u
cb4 p4 outn 1u

cpp inp 0 150f
cpn inn 0 150f
xdut vdd 0 inp inn outp outn ibias hg t2 t1 t0 lna
* the inputs are biased through 40 kohm behind 1 uF port blocks, so where the operating point fails to
* converge, ngspice's transient fallback leaves them near 0 V. A guess at their level keeps it out of that.
.nodeset v(inp)=0.6 v(inn)=0.6
.control
set wr_singlescale
set wr_vecnames
op
echo "inp_dc_v = $&v(inp)"

* the trim procedure picks a code per mode, so both ends of the range are run as well
foreach mode 1 0
  set name = lg
  if $mode = 1
    set name = hg
  end
  foreach code 0 4 7
    let msb = floor($code/4)
    let mid = floor(($code - 4*msb)/2)
    let lsb = $code - 4*msb - 2*mid
    alterparam hgsel = $mode
    alterparam bit2 = $&msb
    alterparam bit1 = $&mid
    alterparam bit0 = $&lsb
    reset
    sp dec 20 10e6 10e9
    wrdata sp_$name[0]_code$code[0].txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
    setplot const
  end
end
.endc
.end
