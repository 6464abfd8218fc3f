gingham-lna supply power, high-gain mode, mid-code and code 7
.include cells/lna.sp
vdd vdd 0 {vdd}
ib vdd ibias 100u
rhg vdd hg 1k
rt2 vdd t2 1k
vlow low 0 pwl(0 0 20u 0 20.01u {vdd})
rt1 low t1 1k
rt0 low t0 1k
vin sp sn dc 0
rsp sp inp 50
rsn sn inn 50
cpp inp 0 150f
cpn inn 0 150f
xdut vdd 0 inp inn outp outn ibias hg t2 t1 t0 lna
rload outp outn 600 noisy=0
cload outp outn 100f
.control
save i(vdd) vdd
* code 4 from the operating point, code 7 after 20 us
tran 10n 50u 0 100n
linearize
let supply = -i(vdd)
let rail = v(vdd)[length(time) - 1]

* mean current over 15 to 20 us and 45 to 50 us, each against the 5 us before it
let mid = mean(supply[1500,1999])
let mid_early = mean(supply[1000,1499])
let full = mean(supply[4500,5000])
let full_early = mean(supply[4000,4499])
let drift_pct = 100*abs(mid - mid_early)/mid
let drift_full_pct = 100*abs(full - full_early)/full
if drift_full_pct > drift_pct
  let drift_pct = drift_full_pct
end
echo "drift_pct = $&drift_pct"

if drift_pct < 0.01
  let power_mid_mw = mid*rail*1e3
  let power_code7_mw = full*rail*1e3
  let power_hg_mw = power_mid_mw
  if power_code7_mw > power_hg_mw
    let power_hg_mw = power_code7_mw
  end
  echo "power_mid_mw = $&power_mid_mw"
  echo "power_code7_mw = $&power_code7_mw"
  echo "power_hg_mw = $&power_hg_mw"
else
  echo "error: the supply current drifted $&drift_pct % over the settled end of a case, so no power is reported"
end
.endc
.end
