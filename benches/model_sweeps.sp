gingham-lna behavioural model, full-band flatness and two-tone sweeps, both modes
.include model_params.sp
.param hgsel=1 emf1=0 emf2=0 f1=2.1e9 f2=2.2e9
vin sp sm dc 0 ac 1
vtone1 sm st dc 0 sin(0 {emf1} {f1})
vtone2 st sn dc 0 sin(0 {emf2} {f2})
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0
cpp inp 0 150f
cpn inn 0 150f
nlna inp inn outp outn 0 lna_card
rload outp outn 600 noisy=0
cload outp outn 100f

.control
set wr_singlescale
set wr_vecnames

foreach mode 1 0
  set name = lg
  if $mode = 1
    set name = hg
  end
  alterparam hgsel = $mode

  * flatness over the band
  alterparam emf1 = 0
  alterparam emf2 = 0
  reset
  ac lin 69 0.8e9 2.5e9
  wrdata sweep_gain_$name[0].txt v(inp) v(inn) v(outp) v(outn)
  destroy all

  * tone pairs 100 MHz apart across the band, -35 dBm available per tone
  foreach low 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4
    let fa = $low * 1e9
    let fb = fa + 0.1e9
    alterparam f1 = $&fa
    alterparam f2 = $&fb
    alterparam emf1 = 15.905m
    alterparam emf2 = 15.905m
    reset
    tran 2p 20n 9n 2p
    let vout = v(outp,outn)
    wrdata sweep_band_$name[0]_$low[0].txt vout
    destroy all
  end

  * input levels at 2.1 and 2.2 GHz, two tones and one tone, up to compression
  foreach dbm -40 -36 -32 -28 -24 -20 -16 -12 -8 -4 0 2 4 6 8 10 12 14 16
    let emf = sqrt(8 * 100 * 1e-3 * 10^($dbm / 10))
    alterparam f1 = 2.1e9
    alterparam f2 = 2.2e9
    alterparam emf1 = $&emf
    alterparam emf2 = $&emf
    reset
    tran 2p 20n 9n 2p
    let vout = v(outp,outn)
    wrdata sweep_level_$name[0]_$dbm[0].txt vout
    destroy all

    alterparam emf2 = 0
    reset
    tran 2p 20n 9n 2p
    let vout = v(outp,outn)
    wrdata sweep_single_$name[0]_$dbm[0].txt vout
    destroy all
  end
end
.endc
.end
