.subckt csdac_logic_cosim VDDD VSS CLKL RST_N D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 T0 T1 T2 T3 T4 T5 T6 T7
+ T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 B4 B5 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9
+ SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7 HOLD8
+ HOLD9 HOLD10 HOLD11 HOLD12 HOLD13 HOLD14 HOLD15 HOLD16

* input bridges
* both thresholds sit at VDDD/2, so no input ever reads as unknown
ainput [%vd(CLKL VSS) %vd(RST_N VSS) %vd(D9 VSS) %vd(D8 VSS) %vd(D7 VSS) %vd(D6 VSS) %vd(D5 VSS)
+ %vd(D4 VSS) %vd(D3 VSS) %vd(D2 VSS) %vd(D1 VSS) %vd(D0 VSS)]
+ [clkl_bit rst_n_bit d9_bit d8_bit d7_bit d6_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit]
+ logic_input
.model logic_input adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* logic
* csdac_logic synthesised by yosys into XSPICE gates and flip-flops, which run in ngspice's own
* event-driven kernel; the flip-flops' clock-to-q delay is 250 ps
.include $ROOT/build/rtl/csdac_logic_gates.sp

* output bridges
* edges are set to 100 ps because the XSPICE default is 1 ns
aoutput [t0_bit t1_bit t2_bit t3_bit t4_bit t5_bit t6_bit t7_bit t8_bit t9_bit t10_bit t11_bit
+ t12_bit t13_bit t14_bit b0_bit b1_bit b2_bit b3_bit b4_bit b5_bit sel0_bit sel1_bit sel2_bit
+ sel3_bit sel4_bit sel5_bit sel6_bit sel7_bit sel8_bit sel9_bit sel10_bit sel11_bit sel12_bit
+ sel13_bit sel14_bit sel15_bit sel16_bit hold0_bit hold1_bit hold2_bit hold3_bit hold4_bit
+ hold5_bit hold6_bit hold7_bit hold8_bit hold9_bit hold10_bit hold11_bit hold12_bit hold13_bit
+ hold14_bit hold15_bit hold16_bit]
+ [%vd(t0_drive VSS) %vd(t1_drive VSS) %vd(t2_drive VSS) %vd(t3_drive VSS) %vd(t4_drive VSS)
+ %vd(t5_drive VSS) %vd(t6_drive VSS) %vd(t7_drive VSS) %vd(t8_drive VSS) %vd(t9_drive VSS)
+ %vd(t10_drive VSS) %vd(t11_drive VSS) %vd(t12_drive VSS) %vd(t13_drive VSS) %vd(t14_drive VSS)
+ %vd(b0_drive VSS) %vd(b1_drive VSS) %vd(b2_drive VSS) %vd(b3_drive VSS) %vd(b4_drive VSS)
+ %vd(b5_drive VSS) %vd(sel0_drive VSS) %vd(sel1_drive VSS) %vd(sel2_drive VSS) %vd(sel3_drive VSS)
+ %vd(sel4_drive VSS) %vd(sel5_drive VSS) %vd(sel6_drive VSS) %vd(sel7_drive VSS)
+ %vd(sel8_drive VSS) %vd(sel9_drive VSS) %vd(sel10_drive VSS) %vd(sel11_drive VSS)
+ %vd(sel12_drive VSS) %vd(sel13_drive VSS) %vd(sel14_drive VSS) %vd(sel15_drive VSS)
+ %vd(sel16_drive VSS) %vd(hold0_drive VSS) %vd(hold1_drive VSS) %vd(hold2_drive VSS)
+ %vd(hold3_drive VSS) %vd(hold4_drive VSS) %vd(hold5_drive VSS) %vd(hold6_drive VSS)
+ %vd(hold7_drive VSS) %vd(hold8_drive VSS) %vd(hold9_drive VSS) %vd(hold10_drive VSS)
+ %vd(hold11_drive VSS) %vd(hold12_drive VSS) %vd(hold13_drive VSS) %vd(hold14_drive VSS)
+ %vd(hold15_drive VSS) %vd(hold16_drive VSS)] logic_output
.model logic_output dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=100p t_fall=100p

* output buffers
xt0 T0 t0_drive VDDD VSS sg13g2_buf_4
xt1 T1 t1_drive VDDD VSS sg13g2_buf_4
xt2 T2 t2_drive VDDD VSS sg13g2_buf_4
xt3 T3 t3_drive VDDD VSS sg13g2_buf_4
xt4 T4 t4_drive VDDD VSS sg13g2_buf_4
xt5 T5 t5_drive VDDD VSS sg13g2_buf_4
xt6 T6 t6_drive VDDD VSS sg13g2_buf_4
xt7 T7 t7_drive VDDD VSS sg13g2_buf_4
xt8 T8 t8_drive VDDD VSS sg13g2_buf_4
xt9 T9 t9_drive VDDD VSS sg13g2_buf_4
xt10 T10 t10_drive VDDD VSS sg13g2_buf_4
xt11 T11 t11_drive VDDD VSS sg13g2_buf_4
xt12 T12 t12_drive VDDD VSS sg13g2_buf_4
xt13 T13 t13_drive VDDD VSS sg13g2_buf_4
xt14 T14 t14_drive VDDD VSS sg13g2_buf_4
xb0 B0 b0_drive VDDD VSS sg13g2_buf_4
xb1 B1 b1_drive VDDD VSS sg13g2_buf_4
xb2 B2 b2_drive VDDD VSS sg13g2_buf_4
xb3 B3 b3_drive VDDD VSS sg13g2_buf_4
xb4 B4 b4_drive VDDD VSS sg13g2_buf_4
xb5 B5 b5_drive VDDD VSS sg13g2_buf_4
xsel0 SEL0 sel0_drive VDDD VSS sg13g2_buf_4
xsel1 SEL1 sel1_drive VDDD VSS sg13g2_buf_4
xsel2 SEL2 sel2_drive VDDD VSS sg13g2_buf_4
xsel3 SEL3 sel3_drive VDDD VSS sg13g2_buf_4
xsel4 SEL4 sel4_drive VDDD VSS sg13g2_buf_4
xsel5 SEL5 sel5_drive VDDD VSS sg13g2_buf_4
xsel6 SEL6 sel6_drive VDDD VSS sg13g2_buf_4
xsel7 SEL7 sel7_drive VDDD VSS sg13g2_buf_4
xsel8 SEL8 sel8_drive VDDD VSS sg13g2_buf_4
xsel9 SEL9 sel9_drive VDDD VSS sg13g2_buf_4
xsel10 SEL10 sel10_drive VDDD VSS sg13g2_buf_4
xsel11 SEL11 sel11_drive VDDD VSS sg13g2_buf_4
xsel12 SEL12 sel12_drive VDDD VSS sg13g2_buf_4
xsel13 SEL13 sel13_drive VDDD VSS sg13g2_buf_4
xsel14 SEL14 sel14_drive VDDD VSS sg13g2_buf_4
xsel15 SEL15 sel15_drive VDDD VSS sg13g2_buf_4
xsel16 SEL16 sel16_drive VDDD VSS sg13g2_buf_4
xhold0 HOLD0 hold0_drive VDDD VSS sg13g2_buf_4
xhold1 HOLD1 hold1_drive VDDD VSS sg13g2_buf_4
xhold2 HOLD2 hold2_drive VDDD VSS sg13g2_buf_4
xhold3 HOLD3 hold3_drive VDDD VSS sg13g2_buf_4
xhold4 HOLD4 hold4_drive VDDD VSS sg13g2_buf_4
xhold5 HOLD5 hold5_drive VDDD VSS sg13g2_buf_4
xhold6 HOLD6 hold6_drive VDDD VSS sg13g2_buf_4
xhold7 HOLD7 hold7_drive VDDD VSS sg13g2_buf_4
xhold8 HOLD8 hold8_drive VDDD VSS sg13g2_buf_4
xhold9 HOLD9 hold9_drive VDDD VSS sg13g2_buf_4
xhold10 HOLD10 hold10_drive VDDD VSS sg13g2_buf_4
xhold11 HOLD11 hold11_drive VDDD VSS sg13g2_buf_4
xhold12 HOLD12 hold12_drive VDDD VSS sg13g2_buf_4
xhold13 HOLD13 hold13_drive VDDD VSS sg13g2_buf_4
xhold14 HOLD14 hold14_drive VDDD VSS sg13g2_buf_4
xhold15 HOLD15 hold15_drive VDDD VSS sg13g2_buf_4
xhold16 HOLD16 hold16_drive VDDD VSS sg13g2_buf_4

.ends csdac_logic_cosim
