gingham-lna operating point and headroom, both modes, mid-code and code 7
.include cells/lna.sp
vdd vdd 0 {vdd}
ib vdd ibias 100u
vhg hgs 0 pwl(0 {vdd} 40u {vdd} 40.1u 0 120u 0 120.1u {vdd})
rhg hgs hg 1k
rt2 vdd t2 1k
vlow low 0 pwl(0 0 80u 0 80.1u {vdd})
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
* devices of one half: every one that carries signal or bias current, then the switches
* each kit mos is a subcircuit whose device is named after its model
* the names are those that layout/merge_fingers.py gives the extracted devices, the schematic's path joined by _
set path = ( xin_xm1.nsg13_lv_nmos xin_xm2a.nsg13_lv_nmos xin_xm2b.nsg13_lv_nmos xin_xm2d.nsg13_lv_nmos xin_xmb.nsg13_lv_pmos xfb_xm3.nsg13_lv_nmos xfb_xms1.nsg13_lv_nmos xfb_xms2.nsg13_lv_nmos xff_xm4a.nsg13_lv_nmos xff_xm4b.nsg13_lv_nmos xff_xm4ca.nsg13_lv_nmos xff_xm4cb.nsg13_lv_nmos xff_xja.nsg13_lv_pmos xff_xjb.nsg13_lv_pmos xadd_xm5.nsg13_lv_nmos xadd_xms5.nsg13_lv_nmos xff_xsk.nsg13_lv_nmos xff_xpt.nsg13_lv_pmos xff_xp1.nsg13_lv_pmos xff_xp2.nsg13_lv_pmos xff_xn1.nsg13_lv_nmos xff_xn2.nsg13_lv_nmos xtrim_xmr.nsg13_lv_nmos xtrim_xnp.nsg13_lv_nmos xtrim_xmp.nsg13_lv_pmos xtrim_xpb1.nsg13_lv_pmos xtrim_xn1r.nsg13_lv_nmos xtrim_xnpc.nsg13_lv_nmos xtrim_xmpc.nsg13_lv_pmos xtrim_xpb2.nsg13_lv_pmos xtrim_xnb2.nsg13_lv_nmos xtrim_xpb3.nsg13_lv_pmos xtrim_xnb3.nsg13_lv_nmos xtrim_xpt.nsg13_lv_pmos xtrim_xpt0.nsg13_lv_pmos xtrim_xpt1.nsg13_lv_pmos xtrim_xpt2.nsg13_lv_pmos xtrim_xn4r.nsg13_lv_nmos xtrim_xng3.nsg13_lv_nmos xtrim_xpns.nsg13_lv_pmos xtrim_xns.nsg13_lv_nmos xtrim_xnbl.nsg13_lv_nmos xtrim_xpbl.nsg13_lv_pmos )
set other = ( xff_xsjn.nsg13_lv_nmos xff_xsjp.nsg13_lv_pmos xff_xsjc.nsg13_lv_pmos xff_xssh.nsg13_lv_nmos xfb_xss2.nsg13_lv_nmos xfb_xsf.nsg13_lv_nmos xtrim_xt0.nsg13_lv_nmos xtrim_xu0.nsg13_lv_pmos xtrim_xt1.nsg13_lv_nmos xtrim_xu1.nsg13_lv_pmos xtrim_xt2.nsg13_lv_nmos xtrim_xu2.nsg13_lv_pmos xtrim_xshn.nsg13_lv_nmos xtrim_xshp.nsg13_lv_pmos xtrim_xshc.nsg13_lv_nmos xtrim_xsln.nsg13_lv_nmos xtrim_xslp.nsg13_lv_pmos xtrim_xslc.nsg13_lv_nmos xtrim_xs4hn.nsg13_lv_nmos xtrim_xs4hp.nsg13_lv_pmos xtrim_xs4hc.nsg13_lv_nmos xtrim_xs4bn.nsg13_lv_nmos xtrim_xs4bp.nsg13_lv_pmos xtrim_xs4bc.nsg13_lv_nmos xtrim_xip.nsg13_lv_pmos xtrim_xin.nsg13_lv_nmos )
set watch = ( outp outn inp xdut.xp.x xdut.xp.xff.g4a xdut.xp.xff.g4b xdut.xp.xff.so xdut.xp.vinj xdut.xp.xfb.g3 xdut.xp.xadd.g5 xdut.xp.xadd.s5 )

foreach d $path $other
  save @n.xdut.xp_{$d}[vds] @n.xdut.xp_{$d}[vdss] @n.xdut.xp_{$d}[ids]
end
save @n.xdut.xn_xadd_xm5.nsg13_lv_nmos[ids] i(vdd) $watch

* hg at code 4 from the operating point, lg from 40 us, code 7 from 80 us, hg again from 120 us
tran 10n 160u 0 100n
linearize
* the last point of each state on the 10 ns grid
compose ends values 3990 7990 11990 15999
set states = ( hg_code4 lg_code4 lg_code7 hg_code7 )

* drift over the last 5 us of each state
let drift = 0
foreach node $watch
  let wave = v({$node})
  foreach k 0 1 2 3
    let at = ends[$k]
    let step = abs(wave[at] - wave[at - 500])
    if step > drift
      let drift = step
    end
  end
end
let drift_mv = drift*1e3
echo "drift_mv = $&drift_mv"

* headroom of each device in each state
* a device under 10 uA is not counted (a switch that is off, or the servo's level-shift sink of under 0.1 uA);
* switches run in triode by design
* psp gives vds and vdsat of a pmos as source-drain values, so no sign change is needed
let npath = 0
foreach d $path
  let npath = npath + 1
end
compose least values 1e9 1e9 1e9 1e9
compose least_at values 0 0 0 0
let count = 0
foreach d $path $other
  let count = count + 1
  let vds = @n.xdut.xp_{$d}[vds]
  let vdss = @n.xdut.xp_{$d}[vdss]
  let ids = abs(@n.xdut.xp_{$d}[ids])
  set line = "$d"
  foreach k 1 2 3 4
    let at = ends[$k - 1]
    let margin = nint((vds[at] - vdss[at])*1e4)/10
    let current = nint(ids[at]*1e6)/1e3
    set line = "$line  $states[$k] $&margin mV $&current mA"
    if count <= npath
      if ids[at] >= 1e-5
        if margin < least[$k - 1]
          let least[$k - 1] = margin
          let least_at[$k - 1] = count
        end
      end
    end
  end
  if count > npath
    set line = "$line  not counted"
  end
  echo "$line"
end

* the device that sets each state's least margin
foreach k 1 2 3 4
  let count = 0
  foreach d $path
    let count = count + 1
    if count = least_at[$k - 1]
      let value = least[$k - 1]
      echo "least margin at $states[$k]: $&value mV at $d"
    end
  end
end

* adder current and output level
let i5p = @n.xdut.xp_xadd_xm5.nsg13_lv_nmos[ids]
let i5n = @n.xdut.xn_xadd_xm5.nsg13_lv_nmos[ids]
let at_hg = ends[0]
let at_lg = ends[1]
let i5_p_hg_ma = i5p[at_hg]*1e3
let i5_n_hg_ma = i5n[at_hg]*1e3
let i5_p_lg_ma = i5p[at_lg]*1e3
let i5_n_lg_ma = i5n[at_lg]*1e3
let out_p_hg = outp[at_hg]
let out_n_hg = outn[at_hg]
let out_p_lg = outp[at_lg]
let out_n_lg = outn[at_lg]
echo "out dc in hg: $&out_p_hg V (p), $&out_n_hg V (n); in lg: $&out_p_lg V (p), $&out_n_lg V (n)"
compose levels values $&out_p_hg $&out_n_hg $&out_p_lg $&out_n_lg
let out_dc_v = vecmin(levels)

* supply current of each state over its last 1 us, with the 100 uA that ib draws from vdd
let supply = -i(vdd)
let idd_ma = vector(4)
foreach k 0 1 2 3
  let at = ends[$k]
  let idd_ma[$k] = mean(supply[at - 99, at])*1e3
end

* a drift means the start was no true operating point, so nothing is reported
if drift_mv < 0.1
  let margin_hg_mv = least[0]
  if least[3] < margin_hg_mv
    let margin_hg_mv = least[3]
  end
  let margin_lg_mv = least[1]
  if least[2] < margin_lg_mv
    let margin_lg_mv = least[2]
  end
  let margin_min_mv = vecmin(least)
  echo "margin_min_mv = $&margin_min_mv"
  echo "margin_hg_mv = $&margin_hg_mv"
  echo "margin_lg_mv = $&margin_lg_mv"
  echo "i5_p_hg_ma = $&i5_p_hg_ma"
  echo "i5_n_hg_ma = $&i5_n_hg_ma"
  echo "i5_p_lg_ma = $&i5_p_lg_ma"
  echo "i5_n_lg_ma = $&i5_n_lg_ma"
  echo "out_dc_v = $&out_dc_v"
  let idd_hg_code4_ma = idd_ma[0]
  let idd_lg_code4_ma = idd_ma[1]
  let idd_lg_code7_ma = idd_ma[2]
  let idd_hg_code7_ma = idd_ma[3]
  echo "idd_hg_code4_ma = $&idd_hg_code4_ma"
  echo "idd_lg_code4_ma = $&idd_lg_code4_ma"
  echo "idd_hg_code7_ma = $&idd_hg_code7_ma"
  echo "idd_lg_code7_ma = $&idd_lg_code7_ma"
else
  echo "error: the circuit drifted $&drift_mv mV in the last 5 us of a state, so no operating point is reported"
end
.endc
.end
