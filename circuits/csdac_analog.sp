.subckt csdac_analog VDDA VDDD VSS IREF CLK CLKL T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ B0 B1 B2 B3 B4 B5 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14
+ SEL15 SEL16 HOLD0 HOLD1 HOLD2 HOLD3 HOLD4 HOLD5 HOLD6 HOLD7 HOLD8 HOLD9 HOLD10 HOLD11 HOLD12
+ HOLD13 HOLD14 HOLD15 HOLD16 OUTP OUTN

* bias and refresh loop
xbias VDDA VDDD VSS IREF VBP VBC VBS VBN VREFD IBOTA IBF bias
xloop VDDA VSS CALB HB VBN VREFD IBOTA IBF refresh_loop
xwvbc VBC VSS cparasitic c=500f ; cascode-gate bus to 17 controls and the array

* cell array, 16 cells and the spare
xarray VDDA VSS VBP CGO0 CGO1 CGO2 CGO3 CGO4 CGO5 CGO6 CGO7 CGO8 CGO9 CGO10 CGO11 CGO12 CGO13 CGO14
+ CGO15 CGS0 CGS1 CGS2 CGS3 CGS4 CGS5 CGS6 CGS7 CGS8 CGS9 CGS10 CGS11 CGS12 CGS13 CGS14 CGS15 CGC0
+ CGC1 CGC2 CGC3 CGC4 CGC5 CGC6 CGC7 CGC8 CGC9 CGC10 CGC11 CGC12 CGC13 CGC14 CGC15 CGC16 HSW0 HSW1
+ HSW2 HSW3 HSW4 HSW5 HSW6 HSW7 HSW8 HSW9 HSW10 HSW11 HSW12 HSW13 HSW14 HSW15 HSW16 HSWB0 HSWB1
+ HSWB2 HSWB3 HSWB4 HSWB5 HSWB6 HSWB7 HSWB8 HSWB9 HSWB10 HSWB11 HSWB12 HSWB13 HSWB14 HSWB15 HSWB16
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15 CALB HB
+ cell_array

* estimated wire load outside the drawn array
xwcalb CALB VSS cparasitic c=50f ; array edge to refresh_loop
xwhb HB VSS cparasitic c=50f ; array edge to refresh_loop
xwpos0 POS0 VSS cparasitic c=60f ; array edge to the switch pair
xwpos1 POS1 VSS cparasitic c=60f
xwpos2 POS2 VSS cparasitic c=60f
xwpos3 POS3 VSS cparasitic c=60f
xwpos4 POS4 VSS cparasitic c=60f
xwpos5 POS5 VSS cparasitic c=60f
xwpos6 POS6 VSS cparasitic c=60f
xwpos7 POS7 VSS cparasitic c=60f
xwpos8 POS8 VSS cparasitic c=60f
xwpos9 POS9 VSS cparasitic c=60f
xwpos10 POS10 VSS cparasitic c=60f
xwpos11 POS11 VSS cparasitic c=60f
xwpos12 POS12 VSS cparasitic c=60f
xwpos13 POS13 VSS cparasitic c=60f
xwpos14 POS14 VSS cparasitic c=60f
xwpos15 POS15 VSS cparasitic c=60f ; array edge to lsb_splitter

* slot controls, one for each cell and the spare
xctl0 VDDA VDDD VSS VBC SEL0 HOLD0 CGO0 CGC0 CGS0 HSW0 HSWB0 cell_control
xctl1 VDDA VDDD VSS VBC SEL1 HOLD1 CGO1 CGC1 CGS1 HSW1 HSWB1 cell_control
xctl2 VDDA VDDD VSS VBC SEL2 HOLD2 CGO2 CGC2 CGS2 HSW2 HSWB2 cell_control
xctl3 VDDA VDDD VSS VBC SEL3 HOLD3 CGO3 CGC3 CGS3 HSW3 HSWB3 cell_control
xctl4 VDDA VDDD VSS VBC SEL4 HOLD4 CGO4 CGC4 CGS4 HSW4 HSWB4 cell_control
xctl5 VDDA VDDD VSS VBC SEL5 HOLD5 CGO5 CGC5 CGS5 HSW5 HSWB5 cell_control
xctl6 VDDA VDDD VSS VBC SEL6 HOLD6 CGO6 CGC6 CGS6 HSW6 HSWB6 cell_control
xctl7 VDDA VDDD VSS VBC SEL7 HOLD7 CGO7 CGC7 CGS7 HSW7 HSWB7 cell_control
xctl8 VDDA VDDD VSS VBC SEL8 HOLD8 CGO8 CGC8 CGS8 HSW8 HSWB8 cell_control
xctl9 VDDA VDDD VSS VBC SEL9 HOLD9 CGO9 CGC9 CGS9 HSW9 HSWB9 cell_control
xctl10 VDDA VDDD VSS VBC SEL10 HOLD10 CGO10 CGC10 CGS10 HSW10 HSWB10 cell_control
xctl11 VDDA VDDD VSS VBC SEL11 HOLD11 CGO11 CGC11 CGS11 HSW11 HSWB11 cell_control
xctl12 VDDA VDDD VSS VBC SEL12 HOLD12 CGO12 CGC12 CGS12 HSW12 HSWB12 cell_control
xctl13 VDDA VDDD VSS VBC SEL13 HOLD13 CGO13 CGC13 CGS13 HSW13 HSWB13 cell_control
xctl14 VDDA VDDD VSS VBC SEL14 HOLD14 CGO14 CGC14 CGS14 HSW14 HSWB14 cell_control
xctl15 VDDA VDDD VSS VBC SEL15 HOLD15 CGO15 CGC15 CGS15 HSW15 HSWB15 cell_control
xctl16 VDDA VDDD VSS VBC SEL16 HOLD16 NCGO16 CGC16 NCGS16 HSW16 HSWB16 cell_control ; the spare has no own position

* estimated wire load of the control lines
* a control sits under its own column at the array's edge that carries CGO, CGC and CGS, about
* 20 um of metal2 to each pin (3 fF); the spare's cascode to position k is drawn in column k, so
* CGS is as short as CGO; HSW and HSWB go up the column to the opposite edge, about 110 um (12 fF);
* SEL and HOLD run in one bus along the 17 controls from the logic at the column-0 end, 50 um to
* the first control and 26.5 um a column after it, at 0.15 fF/um between neighbours
xwcgo0 CGO0 VSS cparasitic c=3f
xwcgc0 CGC0 VSS cparasitic c=3f
xwcgs0 CGS0 VSS cparasitic c=3f
xwhsw0 HSW0 VSS cparasitic c=12f
xwhswb0 HSWB0 VSS cparasitic c=12f
xwsel0 SEL0 VSS cparasitic c=9f
xwhold0 HOLD0 VSS cparasitic c=9f
xwcgo1 CGO1 VSS cparasitic c=3f
xwcgc1 CGC1 VSS cparasitic c=3f
xwcgs1 CGS1 VSS cparasitic c=3f
xwhsw1 HSW1 VSS cparasitic c=12f
xwhswb1 HSWB1 VSS cparasitic c=12f
xwsel1 SEL1 VSS cparasitic c=13f
xwhold1 HOLD1 VSS cparasitic c=13f
xwcgo2 CGO2 VSS cparasitic c=3f
xwcgc2 CGC2 VSS cparasitic c=3f
xwcgs2 CGS2 VSS cparasitic c=3f
xwhsw2 HSW2 VSS cparasitic c=12f
xwhswb2 HSWB2 VSS cparasitic c=12f
xwsel2 SEL2 VSS cparasitic c=17f
xwhold2 HOLD2 VSS cparasitic c=17f
xwcgo3 CGO3 VSS cparasitic c=3f
xwcgc3 CGC3 VSS cparasitic c=3f
xwcgs3 CGS3 VSS cparasitic c=3f
xwhsw3 HSW3 VSS cparasitic c=12f
xwhswb3 HSWB3 VSS cparasitic c=12f
xwsel3 SEL3 VSS cparasitic c=21f
xwhold3 HOLD3 VSS cparasitic c=21f
xwcgo4 CGO4 VSS cparasitic c=3f
xwcgc4 CGC4 VSS cparasitic c=3f
xwcgs4 CGS4 VSS cparasitic c=3f
xwhsw4 HSW4 VSS cparasitic c=12f
xwhswb4 HSWB4 VSS cparasitic c=12f
xwsel4 SEL4 VSS cparasitic c=25f
xwhold4 HOLD4 VSS cparasitic c=25f
xwcgo5 CGO5 VSS cparasitic c=3f
xwcgc5 CGC5 VSS cparasitic c=3f
xwcgs5 CGS5 VSS cparasitic c=3f
xwhsw5 HSW5 VSS cparasitic c=12f
xwhswb5 HSWB5 VSS cparasitic c=12f
xwsel5 SEL5 VSS cparasitic c=29f
xwhold5 HOLD5 VSS cparasitic c=29f
xwcgo6 CGO6 VSS cparasitic c=3f
xwcgc6 CGC6 VSS cparasitic c=3f
xwcgs6 CGS6 VSS cparasitic c=3f
xwhsw6 HSW6 VSS cparasitic c=12f
xwhswb6 HSWB6 VSS cparasitic c=12f
xwsel6 SEL6 VSS cparasitic c=33f
xwhold6 HOLD6 VSS cparasitic c=33f
xwcgo7 CGO7 VSS cparasitic c=3f
xwcgc7 CGC7 VSS cparasitic c=3f
xwcgs7 CGS7 VSS cparasitic c=3f
xwhsw7 HSW7 VSS cparasitic c=12f
xwhswb7 HSWB7 VSS cparasitic c=12f
xwsel7 SEL7 VSS cparasitic c=37f
xwhold7 HOLD7 VSS cparasitic c=37f
xwcgo8 CGO8 VSS cparasitic c=3f
xwcgc8 CGC8 VSS cparasitic c=3f
xwcgs8 CGS8 VSS cparasitic c=3f
xwhsw8 HSW8 VSS cparasitic c=12f
xwhswb8 HSWB8 VSS cparasitic c=12f
xwsel8 SEL8 VSS cparasitic c=41f
xwhold8 HOLD8 VSS cparasitic c=41f
xwcgo9 CGO9 VSS cparasitic c=3f
xwcgc9 CGC9 VSS cparasitic c=3f
xwcgs9 CGS9 VSS cparasitic c=3f
xwhsw9 HSW9 VSS cparasitic c=12f
xwhswb9 HSWB9 VSS cparasitic c=12f
xwsel9 SEL9 VSS cparasitic c=45f
xwhold9 HOLD9 VSS cparasitic c=45f
xwcgo10 CGO10 VSS cparasitic c=3f
xwcgc10 CGC10 VSS cparasitic c=3f
xwcgs10 CGS10 VSS cparasitic c=3f
xwhsw10 HSW10 VSS cparasitic c=12f
xwhswb10 HSWB10 VSS cparasitic c=12f
xwsel10 SEL10 VSS cparasitic c=49f
xwhold10 HOLD10 VSS cparasitic c=49f
xwcgo11 CGO11 VSS cparasitic c=3f
xwcgc11 CGC11 VSS cparasitic c=3f
xwcgs11 CGS11 VSS cparasitic c=3f
xwhsw11 HSW11 VSS cparasitic c=12f
xwhswb11 HSWB11 VSS cparasitic c=12f
xwsel11 SEL11 VSS cparasitic c=53f
xwhold11 HOLD11 VSS cparasitic c=53f
xwcgo12 CGO12 VSS cparasitic c=3f
xwcgc12 CGC12 VSS cparasitic c=3f
xwcgs12 CGS12 VSS cparasitic c=3f
xwhsw12 HSW12 VSS cparasitic c=12f
xwhswb12 HSWB12 VSS cparasitic c=12f
xwsel12 SEL12 VSS cparasitic c=57f
xwhold12 HOLD12 VSS cparasitic c=57f
xwcgo13 CGO13 VSS cparasitic c=3f
xwcgc13 CGC13 VSS cparasitic c=3f
xwcgs13 CGS13 VSS cparasitic c=3f
xwhsw13 HSW13 VSS cparasitic c=12f
xwhswb13 HSWB13 VSS cparasitic c=12f
xwsel13 SEL13 VSS cparasitic c=61f
xwhold13 HOLD13 VSS cparasitic c=61f
xwcgo14 CGO14 VSS cparasitic c=3f
xwcgc14 CGC14 VSS cparasitic c=3f
xwcgs14 CGS14 VSS cparasitic c=3f
xwhsw14 HSW14 VSS cparasitic c=12f
xwhswb14 HSWB14 VSS cparasitic c=12f
xwsel14 SEL14 VSS cparasitic c=65f
xwhold14 HOLD14 VSS cparasitic c=65f
xwcgo15 CGO15 VSS cparasitic c=3f
xwcgc15 CGC15 VSS cparasitic c=3f
xwcgs15 CGS15 VSS cparasitic c=3f
xwhsw15 HSW15 VSS cparasitic c=12f
xwhswb15 HSWB15 VSS cparasitic c=12f
xwsel15 SEL15 VSS cparasitic c=69f
xwhold15 HOLD15 VSS cparasitic c=69f
xwcgc16 CGC16 VSS cparasitic c=3f
xwhsw16 HSW16 VSS cparasitic c=12f
xwhswb16 HSWB16 VSS cparasitic c=12f
xwsel16 SEL16 VSS cparasitic c=73f
xwhold16 HOLD16 VSS cparasitic c=73f


* binary segment
xsplit VDDD POS15 VBS COMB5 COMB4 COMB3 COMB2 COMB1 COMB0 COMDUMP lsb_splitter

* clock
xclk VDDD VSS CLK CLKI CLKL clock_buffer
xwclk CLKI VSS cparasitic c=100f ; clock line along 21 latches

* thermometer latches, drivers and switches
xlt0 VDDD VSS CLKI T0 QT0 QBT0 ccl_latch
xdt0 VDDD VSS QT0 QBT0 GPT0 GNT0 lowcross_driver
xst0 VDDD POS0 OUTP OUTN GPT0 GNT0 switch_pair units=64
xlt1 VDDD VSS CLKI T1 QT1 QBT1 ccl_latch
xdt1 VDDD VSS QT1 QBT1 GPT1 GNT1 lowcross_driver
xst1 VDDD POS1 OUTP OUTN GPT1 GNT1 switch_pair units=64
xlt2 VDDD VSS CLKI T2 QT2 QBT2 ccl_latch
xdt2 VDDD VSS QT2 QBT2 GPT2 GNT2 lowcross_driver
xst2 VDDD POS2 OUTP OUTN GPT2 GNT2 switch_pair units=64
xlt3 VDDD VSS CLKI T3 QT3 QBT3 ccl_latch
xdt3 VDDD VSS QT3 QBT3 GPT3 GNT3 lowcross_driver
xst3 VDDD POS3 OUTP OUTN GPT3 GNT3 switch_pair units=64
xlt4 VDDD VSS CLKI T4 QT4 QBT4 ccl_latch
xdt4 VDDD VSS QT4 QBT4 GPT4 GNT4 lowcross_driver
xst4 VDDD POS4 OUTP OUTN GPT4 GNT4 switch_pair units=64
xlt5 VDDD VSS CLKI T5 QT5 QBT5 ccl_latch
xdt5 VDDD VSS QT5 QBT5 GPT5 GNT5 lowcross_driver
xst5 VDDD POS5 OUTP OUTN GPT5 GNT5 switch_pair units=64
xlt6 VDDD VSS CLKI T6 QT6 QBT6 ccl_latch
xdt6 VDDD VSS QT6 QBT6 GPT6 GNT6 lowcross_driver
xst6 VDDD POS6 OUTP OUTN GPT6 GNT6 switch_pair units=64
xlt7 VDDD VSS CLKI T7 QT7 QBT7 ccl_latch
xdt7 VDDD VSS QT7 QBT7 GPT7 GNT7 lowcross_driver
xst7 VDDD POS7 OUTP OUTN GPT7 GNT7 switch_pair units=64
xlt8 VDDD VSS CLKI T8 QT8 QBT8 ccl_latch
xdt8 VDDD VSS QT8 QBT8 GPT8 GNT8 lowcross_driver
xst8 VDDD POS8 OUTP OUTN GPT8 GNT8 switch_pair units=64
xlt9 VDDD VSS CLKI T9 QT9 QBT9 ccl_latch
xdt9 VDDD VSS QT9 QBT9 GPT9 GNT9 lowcross_driver
xst9 VDDD POS9 OUTP OUTN GPT9 GNT9 switch_pair units=64
xlt10 VDDD VSS CLKI T10 QT10 QBT10 ccl_latch
xdt10 VDDD VSS QT10 QBT10 GPT10 GNT10 lowcross_driver
xst10 VDDD POS10 OUTP OUTN GPT10 GNT10 switch_pair units=64
xlt11 VDDD VSS CLKI T11 QT11 QBT11 ccl_latch
xdt11 VDDD VSS QT11 QBT11 GPT11 GNT11 lowcross_driver
xst11 VDDD POS11 OUTP OUTN GPT11 GNT11 switch_pair units=64
xlt12 VDDD VSS CLKI T12 QT12 QBT12 ccl_latch
xdt12 VDDD VSS QT12 QBT12 GPT12 GNT12 lowcross_driver
xst12 VDDD POS12 OUTP OUTN GPT12 GNT12 switch_pair units=64
xlt13 VDDD VSS CLKI T13 QT13 QBT13 ccl_latch
xdt13 VDDD VSS QT13 QBT13 GPT13 GNT13 lowcross_driver
xst13 VDDD POS13 OUTP OUTN GPT13 GNT13 switch_pair units=64
xlt14 VDDD VSS CLKI T14 QT14 QBT14 ccl_latch
xdt14 VDDD VSS QT14 QBT14 GPT14 GNT14 lowcross_driver
xst14 VDDD POS14 OUTP OUTN GPT14 GNT14 switch_pair units=64

* binary latches, drivers and switches, scaled with their current
xlb0 VDDD VSS CLKI B0 QB0 QBB0 ccl_latch
xdb0 VDDD VSS QB0 QBB0 GPB0 GNB0 lowcross_driver
xsb0 VDDD COMB0 OUTP OUTN GPB0 GNB0 switch_pair units=1
xlb1 VDDD VSS CLKI B1 QB1 QBB1 ccl_latch
xdb1 VDDD VSS QB1 QBB1 GPB1 GNB1 lowcross_driver
xsb1 VDDD COMB1 OUTP OUTN GPB1 GNB1 switch_pair units=2
xlb2 VDDD VSS CLKI B2 QB2 QBB2 ccl_latch
xdb2 VDDD VSS QB2 QBB2 GPB2 GNB2 lowcross_driver
xsb2 VDDD COMB2 OUTP OUTN GPB2 GNB2 switch_pair units=4
xlb3 VDDD VSS CLKI B3 QB3 QBB3 ccl_latch
xdb3 VDDD VSS QB3 QBB3 GPB3 GNB3 lowcross_driver
xsb3 VDDD COMB3 OUTP OUTN GPB3 GNB3 switch_pair units=8
xlb4 VDDD VSS CLKI B4 QB4 QBB4 ccl_latch
xdb4 VDDD VSS QB4 QBB4 GPB4 GNB4 lowcross_driver
xsb4 VDDD COMB4 OUTP OUTN GPB4 GNB4 switch_pair units=16
xlb5 VDDD VSS CLKI B5 QB5 QBB5 ccl_latch
xdb5 VDDD VSS QB5 QBB5 GPB5 GNB5 lowcross_driver
xsb5 VDDD COMB5 OUTP OUTN GPB5 GNB5 switch_pair units=32

* dump unit, always to OUTN so the two outputs add up to full scale
xsdump VDDD COMDUMP OUTP OUTN VDDD VSS switch_pair units=1

* output wiring
xwoutp OUTP VSS cparasitic c=300f ; bus along 22 switch pairs to the pad
xwoutn OUTN VSS cparasitic c=300f

.ends csdac_analog
