csdac saturation margins of a cell at both ends of its trim range
.include $ROOT/circuits/floating_cell.sp

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 50u
xbias vdda vddd 0 iref vbp vbc vbs vbn vrefd ibota ibf bias
xwvbc vbc 0 cparasitic c=500f

* one cell on the splitter input, the position with the least headroom
vpos pos 0 1.0

* two slots of 1.28 us, each followed by service
vsel sel 0 pwl( 0 {vddd} 1280n {vddd} 1280.1n 0 2560n 0 2560.1n {vddd} 3840n {vddd} 3840.1n 0)
vhold hold 0 pwl( 0 0 80n 0 80.1n {vddd} 1200n {vddd} 1200.1n 0 2640n 0 2640.1n {vddd} 3760n {vddd}
+ 3760.1n 0)
xctl vdda vddd 0 vbc sel hold cgo cgc cgs hsw hswb cell_control
xcell vdda vbp cgo cgc hsw hswb pos calb hb floating_cell
xloop vdda 0 calb hb vbn vrefd ibota ibf refresh_loop

* test current at CALB, +23.4 uA in the first slot and -23.4 uA in the second
itest vdda calb pwl( 0 23.4u 1280n 23.4u 1281n 0 2560n 0 2561n -23.4u 3840n -23.4u 3841n 0)

.ic v(xcell.hold)={vdd-0.92}
.nodeset v(calb)={vdd-1.93} v(hb)={vdd-0.92}

.save v(vdda) v(xcell.s) v(pos) v(calb) @n.xcell.xmain.nsg13_hv_pmos[vdss]
+ @n.xcell.xcasout.nsg13_hv_pmos[vdss] @n.xcell.xcascal.nsg13_hv_pmos[vdss]
.tran 1n 5120n 0 50n

.control
run

let vsdmain = v(vdda) - v(xcell.s)
let vsdout = v(xcell.s) - v(pos)
let vsdcal = v(xcell.s) - v(calb)
let marginmain = vsdmain - @n.xcell.xmain.nsg13_hv_pmos[vdss]
let marginout = vsdout - @n.xcell.xcasout.nsg13_hv_pmos[vdss]
let margincal = vsdcal - @n.xcell.xcascal.nsg13_hv_pmos[vdss]

* refresh just before the hold switch opens, service just before the next slot
meas tran mainlowrefresh find marginmain at=1190n
meas tran mainlowservice find marginmain at=2550n
meas tran mainhighrefresh find marginmain at=3750n
meas tran mainhighservice find marginmain at=5110n
meas tran outlow find marginout at=2550n
meas tran outhigh find marginout at=5110n
meas tran callow find margincal at=1190n
meas tran calhigh find margincal at=3750n

let sat_margin_main_v = mainlowrefresh
if mainlowservice < sat_margin_main_v
  let sat_margin_main_v = mainlowservice
end
if mainhighrefresh < sat_margin_main_v
  let sat_margin_main_v = mainhighrefresh
end
if mainhighservice < sat_margin_main_v
  let sat_margin_main_v = mainhighservice
end
let sat_margin_cascode_out_v = outlow
if outhigh < sat_margin_cascode_out_v
  let sat_margin_cascode_out_v = outhigh
end
let sat_margin_cascode_cal_v = callow
if calhigh < sat_margin_cascode_cal_v
  let sat_margin_cascode_cal_v = calhigh
end

echo "sat_margin_main_v = $&sat_margin_main_v"
echo "sat_margin_cascode_out_v = $&sat_margin_cascode_out_v"
echo "sat_margin_cascode_cal_v = $&sat_margin_cascode_cal_v"
.endc

.end
