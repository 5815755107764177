.subckt cell_control VDDA VDDD VSS VBC SEL HOLD CGO CGC CGS HSW HSWB

* select delay, about 0.35 ns
* it adds to the 0.5 to 0.9 ns by which the pulled-down nodes lead, and the whole handover
* must be over early in the sample period that the slot boundary starts
xd1p SD1 SEL VDDD VDDD sg13_lv_pmos w=0.3u l=0.4u ; long channels set the delay, not the load
xd1n SD1 SEL VSS VSS sg13_lv_nmos w=0.3u l=0.4u
xd2p SD2 SD1 VDDD VDDD sg13_lv_pmos w=0.3u l=0.4u
xd2n SD2 SD1 VSS VSS sg13_lv_nmos w=0.3u l=0.4u
xd3p SD3 SD2 VDDD VDDD sg13_lv_pmos w=0.3u l=0.4u
xd3n SD3 SD2 VSS VSS sg13_lv_nmos w=0.3u l=0.4u
xd4p SELD SD3 VDDD VDDD sg13_lv_pmos w=0.3u l=0.4u
xd4n SELD SD3 VSS VSS sg13_lv_nmos w=0.3u l=0.4u

* make before break
* a path turns on with the first of SEL and SELD and off with the last, so no S node is ever left open
xcnp1 CALN SEL CALN1 VDDD sg13_lv_pmos w=1u l=0.13u ; nor of SEL and SELD
xcnp2 CALN1 SELD VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xcnn1 CALN SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcnn2 CALN SELD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcip CAL CALN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ; cal path active, SEL or SELD
xcin CAL CALN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xonp1 OUTA SEL VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ; nand of SEL and SELD, output path active
xonp2 OUTA SELD VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xonn1 OUTA SEL ONN1 VSS sg13_lv_nmos w=1u l=0.13u
xonn2 ONN1 SELD VSS VSS sg13_lv_nmos w=1u l=0.13u
xoip OUTAN OUTA VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xoin OUTAN OUTA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xhip HOLDN HOLD VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xhin HOLDN HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* level shifters to VDDA
* the hv pull-downs see only VDDD on their gates, so they are wide and the cross-coupled loads weak
xlcn1 LCB CAL VSS VSS sg13_hv_nmos w=4u l=0.45u
xlcn2 LC CALN VSS VSS sg13_hv_nmos w=4u l=0.45u
xlcp1 LCB LC VDDA VDDA sg13_hv_pmos w=0.3u l=1u
xlcp2 LC LCB VDDA VDDA sg13_hv_pmos w=0.3u l=1u
xlon1 LOB OUTA VSS VSS sg13_hv_nmos w=4u l=0.45u
xlon2 LO OUTAN VSS VSS sg13_hv_nmos w=4u l=0.45u
xlop1 LOB LO VDDA VDDA sg13_hv_pmos w=0.3u l=1u
xlop2 LO LOB VDDA VDDA sg13_hv_pmos w=0.3u l=1u
xlhn1 LHB HOLD VSS VSS sg13_hv_nmos w=4u l=0.45u
xlhn2 LH HOLDN VSS VSS sg13_hv_nmos w=4u l=0.45u
xlhp1 LHB LH VDDA VDDA sg13_hv_pmos w=0.3u l=1u
xlhp2 LH LHB VDDA VDDA sg13_hv_pmos w=0.3u l=1u

* cascode gate drivers between VDDA (off) and VBC (on)
* they follow the shifters' pulled-down nodes, which move first, so a path turns on before the other turns off
xicp LCI LCB VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xicn LCI LCB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xiop LOI LOB VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xion LOI LOB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* the pull-down returns to VBC, so the on level is exactly the bias
xgcp CGC LCI VDDA VDDA sg13_hv_pmos w=2u l=0.45u ; about 100 fF of gate and wire, a few ns edge is enough
xgcn CGC LCI VBC VSS sg13_hv_nmos w=2u l=0.45u
xgsp CGS LCI VDDA VDDA sg13_hv_pmos w=4u l=0.45u ; twice the drive, sized for a line across the array, which the drawn array keeps short
xgsn CGS LCI VBC VSS sg13_hv_nmos w=4u l=0.45u
xgop CGO LOI VDDA VDDA sg13_hv_pmos w=2u l=0.45u
xgon CGO LOI VBC VSS sg13_hv_nmos w=2u l=0.45u

* hold switch gates, 0 V closes the switch
xhsp HSW LH VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xhsn HSW LH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xhbp HSWB LHB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ; dummy gate, complement of HSW
xhbn HSWB LHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

.ends cell_control
