csdac full-scale step, code 0 to 1023
.include $ROOT/circuits/csdac_analog.sp
.include $ROOT/benches/lib/csdac_logic_cosim.sp

* supplies, reference and clock
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
iref VDDA IREF dc 50u
* the clock starts high, so the latches are transparent at the operating point
vclk CLKS 0 pulse({vddd} 0 0.975n 50p 50p 2.45n 5n)
rclk CLKS CLKR 50
xclkin CLK CLKR VDDD 0 sg13g2_buf_4
vrst RST_N 0 pwl(0 0 0.5n 0 0.6n {vddd})

* slot 0 starts at the second rising edge, and the step reaches the latches at the fourth
vd9 D9 0 pwl(0 0 9n 0 9.1n {vddd})
vd8 D8 0 pwl(0 0 9n 0 9.1n {vddd})
vd7 D7 0 pwl(0 0 9n 0 9.1n {vddd})
vd6 D6 0 pwl(0 0 9n 0 9.1n {vddd})
vd5 D5 0 pwl(0 0 9n 0 9.1n {vddd})
vd4 D4 0 pwl(0 0 9n 0 9.1n {vddd})
vd3 D3 0 pwl(0 0 9n 0 9.1n {vddd})
vd2 D2 0 pwl(0 0 9n 0 9.1n {vddd})
vd1 D1 0 pwl(0 0 9n 0 9.1n {vddd})
vd0 D0 0 pwl(0 0 9n 0 9.1n {vddd})

* dac, logic and load
xdac VDDA VDDD 0 IREF CLK CLKL T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 B4 B5
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7 HOLD8 HOLD9 HOLD10 HOLD11 HOLD12 HOLD13 HOLD14 HOLD15
+ HOLD16 OUTP OUTN csdac_analog
xlogic VDDD 0 CLKL RST_N D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ B0 B1 B2 B3 B4 B5 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7 HOLD8 HOLD9 HOLD10 HOLD11 HOLD12 HOLD13 HOLD14
+ HOLD15 HOLD16 csdac_logic_cosim
* operating point in the reset state, slot 16
* SEL16 is also set by .ic so that the spare has its path at the operating point. The hold
* switches are closed there onto HB, held near the middle of the trim range, and the logic opens
* them at once, so every hold node starts from HB without a probe inside the array.
.ic v(SEL16)={vddd} v(xdac.hb)={vdd-0.93} v(xdac.calb)={vdd-1.93}
.ic v(HOLD0)={vddd} v(HOLD1)={vddd} v(HOLD2)={vddd} v(HOLD3)={vddd} v(HOLD4)={vddd} v(HOLD5)={vddd}
.ic v(HOLD6)={vddd} v(HOLD7)={vddd} v(HOLD8)={vddd} v(HOLD9)={vddd} v(HOLD10)={vddd} v(HOLD11)={vddd}
.ic v(HOLD12)={vddd} v(HOLD13)={vddd} v(HOLD14)={vddd} v(HOLD15)={vddd} v(HOLD16)={vddd}

rloadp OUTP 0 50
rloadn OUTN 0 50
cloadp OUTP 0 2p
cloadn OUTN 0 2p

* KLU ran this deck 1.7 times faster than the default solver
.options klu

.control
set noaskquit
* the final code is held for eight more periods, so a tail longer than one period is seen
tran 20p 64.5n 0 100p
linearize v(outp) v(outn) v(clk) v(sel0) v(sel16)
wrdata settling.txt v(outp)-v(outn) v(clk) v(sel0) v(sel16)
.endc
.end
