.subckt cell_control VDDA VDDD VSS VBC SEL HOLD CGO CGC CGS HSW HSWB

* select split
* SELT and SELB pull down one side each of a single level shifter, so a slot boundary pairs the
* calibration side of one control with the output side of the next; SELT is one inverter later, and
* the second inverter is twice as wide so that its load slows SELB by about as much
xsip SELB SEL VDDD VDDD sg13_lv_pmos w=4u l=0.13u
xsin SELB SEL VSS VSS sg13_lv_nmos w=2u l=0.13u
xstp SELT SELB VDDD VDDD sg13_lv_pmos w=8u l=0.13u
xstn SELT SELB VSS VSS sg13_lv_nmos w=4u l=0.13u

* make before break
* the side pulled down turns its path on at once, and the other side rises only through its weak load
xsa LCB SELT VSS VSS sg13_hv_nmos w=4u l=0.45u
xsb LOB SELB VSS VSS sg13_hv_nmos w=4u l=0.45u
xla LCB LOB VDDA VDDA sg13_hv_pmos w=0.3u l=1u
xlb LOB LCB VDDA VDDA sg13_hv_pmos w=0.3u l=1u

* cascode gate drivers between VDDA (off) and VBC (on)
* the two sides are mirror images with equal loads, and the pull-down returns to VBC, so the on level is the bias
xicp LCI LCB VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xicn LCI LCB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xiop LOI LOB VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xion LOI LOB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xgcp CGC LCI VDDA VDDA sg13_hv_pmos w=2u l=0.45u
xgcn CGC LCI VBC VSS sg13_hv_nmos w=2u l=0.45u
xgsp CGS LCI VDDA VDDA sg13_hv_pmos w=2u l=0.45u
xgsn CGS LCI VBC VSS sg13_hv_nmos w=2u l=0.45u
xgop CGO LOI VDDA VDDA sg13_hv_pmos w=2u l=0.45u
xgon CGO LOI VBC VSS sg13_hv_nmos w=2u l=0.45u
xgdp OPEN LOI VDDA VDDA sg13_hv_pmos w=2u l=0.45u ; gives LOI the load of LCI
xgdn OPEN LOI VBC VSS sg13_hv_nmos w=2u l=0.45u

* hold level shifter
xhip HOLDN HOLD VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xhin HOLDN HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xlhn1 LHB HOLD VSS VSS sg13_hv_nmos w=4u l=0.45u
xlhn2 LH HOLDN VSS VSS sg13_hv_nmos w=4u l=0.45u
xlhp1 LHB LH VDDA VDDA sg13_hv_pmos w=0.3u l=1u
xlhp2 LH LHB VDDA VDDA sg13_hv_pmos w=0.3u l=1u

* hold switch gates, 0 V closes the switch
* the dummy's gate follows HSW through one inverter, so the dummy turns on just after the switch opens
xhsp HSW LH VDDA VDDA sg13_hv_pmos w=2u l=0.45u
xhsn HSW LH VSS VSS sg13_hv_nmos w=1u l=0.45u
xhbp HSWB HSW VDDA VDDA sg13_hv_pmos w=2u l=0.45u
xhbn HSWB HSW VSS VSS sg13_hv_nmos w=1u l=0.45u

.ends cell_control
