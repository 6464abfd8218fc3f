gingham-lna behavioural model at the fitted parameters, both modes
.include model_params.sp
.param hgsel=1 acin=1 emf=0
vin sp sm dc 0 ac {acin}
vtone1 sm st dc 0 sin(0 {emf} 2.1e9)
vtone2 st sn dc 0 sin(0 {emf} 2.2e9)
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
  alterparam acin = 1
  alterparam emf = 0
  reset
  ac dec 40 0.1e9 10e9
  wrdata model_check_gain_$name[0].txt v(inp) v(inn) v(outp) v(outn)
  destroy all

  noise v(outp,outn) vin lin 18 0.8e9 2.5e9 1
  setplot noise1
  wrdata model_check_noise_$name[0].txt onoise_spectrum
  destroy all

  alterparam acin = 0
  alterparam emf = 15.905m
  reset
  tran 2p 30n 19n 2p
  let vout = v(outp,outn)
  wrdata model_check_tone_$name[0].txt vout
  destroy all
end
.endc
.end
