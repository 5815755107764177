.include floating_cell.sp
.include spare_cell.sp

.subckt cell_array VDDA VSS VBP CGO0 CGO1 CGO2 CGO3 CGO4 CGO5 CGO6 CGO7 CGO8 CGO9 CGO10 CGO11 CGO12
+ CGO13 CGO14 CGO15 CGS0 CGS1 CGS2 CGS3 CGS4 CGS5 CGS6 CGS7 CGS8 CGS9 CGS10 CGS11 CGS12 CGS13 CGS14
+ CGS15 CGC0 CGC1 CGC2 CGC3 CGC4 CGC5 CGC6 CGC7 CGC8 CGC9 CGC10 CGC11 CGC12 CGC13 CGC14 CGC15 CGC16
+ HSW0 HSW1 HSW2 HSW3 HSW4 HSW5 HSW6 HSW7 HSW8 HSW9 HSW10 HSW11 HSW12 HSW13 HSW14 HSW15 HSW16 HSWB0
+ HSWB1 HSWB2 HSWB3 HSWB4 HSWB5 HSWB6 HSWB7 HSWB8 HSWB9 HSWB10 HSWB11 HSWB12 HSWB13 HSWB14 HSWB15
+ HSWB16 POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15 CALB
+ HB

* cells
xcell0 VDDA VBP CGO0 CGC0 HSW0 HSWB0 POS0 CALB HB floating_cell
xcell1 VDDA VBP CGO1 CGC1 HSW1 HSWB1 POS1 CALB HB floating_cell
xcell2 VDDA VBP CGO2 CGC2 HSW2 HSWB2 POS2 CALB HB floating_cell
xcell3 VDDA VBP CGO3 CGC3 HSW3 HSWB3 POS3 CALB HB floating_cell
xcell4 VDDA VBP CGO4 CGC4 HSW4 HSWB4 POS4 CALB HB floating_cell
xcell5 VDDA VBP CGO5 CGC5 HSW5 HSWB5 POS5 CALB HB floating_cell
xcell6 VDDA VBP CGO6 CGC6 HSW6 HSWB6 POS6 CALB HB floating_cell
xcell7 VDDA VBP CGO7 CGC7 HSW7 HSWB7 POS7 CALB HB floating_cell
xcell8 VDDA VBP CGO8 CGC8 HSW8 HSWB8 POS8 CALB HB floating_cell
xcell9 VDDA VBP CGO9 CGC9 HSW9 HSWB9 POS9 CALB HB floating_cell
xcell10 VDDA VBP CGO10 CGC10 HSW10 HSWB10 POS10 CALB HB floating_cell
xcell11 VDDA VBP CGO11 CGC11 HSW11 HSWB11 POS11 CALB HB floating_cell
xcell12 VDDA VBP CGO12 CGC12 HSW12 HSWB12 POS12 CALB HB floating_cell
xcell13 VDDA VBP CGO13 CGC13 HSW13 HSWB13 POS13 CALB HB floating_cell
xcell14 VDDA VBP CGO14 CGC14 HSW14 HSWB14 POS14 CALB HB floating_cell
xcell15 VDDA VBP CGO15 CGC15 HSW15 HSWB15 POS15 CALB HB floating_cell

* spare
xspare VDDA VBP CGS0 CGS1 CGS2 CGS3 CGS4 CGS5 CGS6 CGS7 CGS8 CGS9 CGS10 CGS11 CGS12 CGS13 CGS14
+ CGS15 CGC16 HSW16 HSWB16 POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13
+ POS14 POS15 CALB HB spare_cell

.ends cell_array
