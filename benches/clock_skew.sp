csdac clock skew between the latch clock CLKI and the logic clock CLKL

vddd VDDD 0 {vddd}
vdata DATA 0 0

* clock from a 50 ohm source through a kit buffer
vclk CLKS 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
rclk CLKS CLKR 50
xclkin CLK CLKR VDDD 0 sg13g2_buf_4
xclk VDDD 0 CLK CLKI CLKL clock_buffer

* latch clock line along the 21 switch latches
xwclki CLKI 0 cparasitic c=100f
xlt0 VDDD 0 CLKI DATA QT0 QBT0 ccl_latch
xlt1 VDDD 0 CLKI DATA QT1 QBT1 ccl_latch
xlt2 VDDD 0 CLKI DATA QT2 QBT2 ccl_latch
xlt3 VDDD 0 CLKI DATA QT3 QBT3 ccl_latch
xlt4 VDDD 0 CLKI DATA QT4 QBT4 ccl_latch
xlt5 VDDD 0 CLKI DATA QT5 QBT5 ccl_latch
xlt6 VDDD 0 CLKI DATA QT6 QBT6 ccl_latch
xlt7 VDDD 0 CLKI DATA QT7 QBT7 ccl_latch
xlt8 VDDD 0 CLKI DATA QT8 QBT8 ccl_latch
xlt9 VDDD 0 CLKI DATA QT9 QBT9 ccl_latch
xlt10 VDDD 0 CLKI DATA QT10 QBT10 ccl_latch
xlt11 VDDD 0 CLKI DATA QT11 QBT11 ccl_latch
xlt12 VDDD 0 CLKI DATA QT12 QBT12 ccl_latch
xlt13 VDDD 0 CLKI DATA QT13 QBT13 ccl_latch
xlt14 VDDD 0 CLKI DATA QT14 QBT14 ccl_latch
xlb0 VDDD 0 CLKI DATA QB0 QBB0 ccl_latch
xlb1 VDDD 0 CLKI DATA QB1 QBB1 ccl_latch
xlb2 VDDD 0 CLKI DATA QB2 QBB2 ccl_latch
xlb3 VDDD 0 CLKI DATA QB3 QBB3 ccl_latch
xlb4 VDDD 0 CLKI DATA QB4 QBB4 ccl_latch
xlb5 VDDD 0 CLKI DATA QB5 QBB5 ccl_latch

* logic clock into the root buffer of the logic's clock tree
xwclkl CLKL 0 cparasitic c=30f
xroot TREE CLKL VDDD 0 sg13g2_buf_4
xwtree TREE 0 cparasitic c=50f

.save v(vddd) v(clk) v(clki) v(clkl) v(xlt0.ck)
.tran 2p 12n

.control
run

* the second period, clear of the start-up
let mid = v(vddd)[0] / 2
let low = v(vddd)[0] * 0.2
let high = v(vddd)[0] * 0.8
meas tran clki_rise trig v(clk) val=$&mid rise=2 targ v(clki) val=$&mid rise=2
meas tran clkl_rise trig v(clk) val=$&mid rise=2 targ v(clkl) val=$&mid rise=2
meas tran clki_fall trig v(clk) val=$&mid fall=2 targ v(clki) val=$&mid fall=2
meas tran clkl_fall trig v(clk) val=$&mid fall=2 targ v(clkl) val=$&mid fall=2
meas tran clkl_up trig v(clkl) val=$&low rise=2 targ v(clkl) val=$&high rise=2
meas tran clkl_down trig v(clkl) val=$&high fall=2 targ v(clkl) val=$&low fall=2

* the transmission gates are off once the latch's own clock CK has fallen
meas tran close trig v(clki) val=$&mid fall=2 targ v(xlt0.ck) val=$&mid fall=2

let delay_clki_rise = clki_rise * 1e9
let delay_clkl_rise = clkl_rise * 1e9
let delay_clki_fall = clki_fall * 1e9
let delay_clkl_fall = clkl_fall * 1e9
let skew_rise = (clki_rise - clkl_rise) * 1e9
let skew_fall = (clki_fall - clkl_fall) * 1e9
let slew_clkl_rise = clkl_up * 1e9
let slew_clkl_fall = clkl_down * 1e9
let latch_close = close * 1e9
echo "delay_clki_rise_ns = $&delay_clki_rise"
echo "delay_clkl_rise_ns = $&delay_clkl_rise"
echo "delay_clki_fall_ns = $&delay_clki_fall"
echo "delay_clkl_fall_ns = $&delay_clkl_fall"
echo "skew_rise_ns = $&skew_rise"
echo "skew_fall_ns = $&skew_fall"
echo "slew_clkl_rise_ns = $&slew_clkl_rise"
echo "slew_clkl_fall_ns = $&slew_clkl_fall"
echo "latch_close_ns = $&latch_close"
.endc
.end
