gingham-lna block runs for the model fit, both modes at mid-code
.include cells/lna.sp
.param hgsel=1 acin=1 acout=0 emf=0
vdd vdd 0 {vdd}
ib vdd ibias 100u
vhg hgs 0 {hgsel*vdd}
rhg hgs hg 1k
rt2 vdd t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

* the source carries the ac drive and the two tones, so one circuit serves every analysis
vin sp sm dc 0 ac {acin}
vtone1 sm st dc 0 sin(0 {emf} 2.1e9)
vtone2 st sn dc 0 sin(0 {emf} 2.2e9)
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0
cpp inp 0 150f
cpn inn 0 150f
xdut vdd 0 inp inn outp outn ibias hg t2 t1 t0 lna
rload outp outn 600 noisy=0
cload outp outn 100f
iout outn outp dc 0 ac {acout}

.control
set wr_singlescale
set wr_vecnames

foreach mode 1 0
  set name = lg
  if $mode = 1
    set name = hg
  end

  * gain and input admittance
  alterparam hgsel = $mode
  alterparam acin = 1
  alterparam acout = 0
  alterparam emf = 0
  reset
  ac dec 40 0.1e9 10e9
  wrdata model_gain_$name[0].txt v(inp) v(inn) v(sp) v(sn) v(outp) v(outn)
  destroy all

  * output impedance with the input terminated
  alterparam acin = 0
  alterparam acout = 1
  reset
  ac dec 40 0.1e9 10e9
  wrdata model_zout_$name[0].txt v(outp) v(outn)
  destroy all

  * the circuit's own output noise, source and load noiseless
  alterparam acin = 1
  alterparam acout = 0
  reset
  noise v(outp,outn) vin lin 18 0.8e9 2.5e9 1
  setplot noise1
  wrdata model_noise_$name[0].txt onoise_spectrum
  destroy all

  * two tones of 100 MHz spacing at -35 dBm available each, the lower level of the iip3 bench
  * the coupling networks need 20 ns to settle, then one 10 ns period is kept
  alterparam acin = 0
  alterparam emf = 15.905m
  reset
  save outp outn
  tran 2p 30n 19n 2p
  let vout = v(outp,outn)
  wrdata model_tone_$name[0].txt vout
  destroy all
end
.endc
.end
