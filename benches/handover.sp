csdac slot handover of one cell_control with its gate loads
.include $ROOT/circuits/cell_control.sp

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vbc VBC 0 {vdd - 2.35}

* SEL and HOLD from kit buffers with the wire load of the far controls
* SEL up at 2 ns and down at 20 ns, HOLD up at 30 ns and down at 40 ns
vin SELIN 0 pwl(0 0 2n 0 2.1n {vddd} 20n {vddd} 20.1n 0)
xbuf SEL SELIN VDDD 0 sg13g2_buf_4
csel SEL 0 70f
vhin HOLDIN 0 pwl(0 0 30n 0 30.1n {vddd} 40n {vddd} 40.1n 0)
xhbuf HOLD HOLDIN VDDD 0 sg13g2_buf_4
chold HOLD 0 70f
x1 VDDA VDDD 0 VBC SEL HOLD CGO CGC CGS HSW HSWB cell_control

* gate and wire loads of the cascodes in the array, equal for the three lines, to VSS as in csdac_analog
cgo CGO 0 130f
cgc CGC 0 130f
cgs CGS 0 130f
chsw HSW 0 20f
chswb HSWB 0 20f

.control
tran 5p 50n

* crossings halfway between the gate's off level (VDDA) and its on level (VBC)
let gate_mid = (v(vdda)[0] + v(vbc)[0]) / 2
let select_mid = v(vddd)[0] / 2
let hold_mid = v(vdda)[0] / 2
meas tran sel_up when v(sel)=$&select_mid rise=1
meas tran sel_down when v(sel)=$&select_mid fall=1
meas tran cal_on when v(cgc)=$&gate_mid fall=1
meas tran spare_on when v(cgs)=$&gate_mid fall=1
meas tran out_off when v(cgo)=$&gate_mid rise=1
meas tran out_on when v(cgo)=$&gate_mid fall=1
meas tran cal_off when v(cgc)=$&gate_mid rise=1
meas tran spare_off when v(cgs)=$&gate_mid rise=1
meas tran hold_up when v(hold)=$&select_mid rise=1
meas tran hold_down when v(hold)=$&select_mid fall=1
meas tran switch_on when v(hsw)=$&hold_mid fall=1
meas tran dummy_off when v(hswb)=$&hold_mid rise=1
meas tran switch_off when v(hsw)=$&hold_mid rise=1
meas tran dummy_on when v(hswb)=$&hold_mid fall=1
let overlap_select = (out_off - cal_on) * 1e9
let overlap_release = (cal_off - out_on) * 1e9
let delay_on = (cal_on - sel_up) * 1e9

* at a slot boundary one control's select rises as the next one's falls, so a path turning on in
* one control meets the other path turning on in the next, and likewise for the paths turning off
let make_skew = ((cal_on - sel_up) - (out_on - sel_down)) * 1e12
let break_skew = ((cal_off - sel_down) - (out_off - sel_up)) * 1e12
let spare_skew_on = (spare_on - cal_on) * 1e12
let spare_skew_off = (spare_off - cal_off) * 1e12
let hold_skew_close = (dummy_off - switch_on) * 1e12
let hold_skew_open = (dummy_on - switch_off) * 1e12
echo "overlap_select_ns = $&overlap_select"
echo "overlap_release_ns = $&overlap_release"
echo "delay_on_ns = $&delay_on"
echo "make_skew_ps = $&make_skew"
echo "break_skew_ps = $&break_skew"
echo "spare_skew_on_ps = $&spare_skew_on"
echo "spare_skew_off_ps = $&spare_skew_off"
echo "hold_skew_close_ps = $&hold_skew_close"
echo "hold_skew_open_ps = $&hold_skew_open"
.endc
.end
