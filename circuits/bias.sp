.subckt bias VDDA VDDD VSS IREF VBP VBC VBS VBN VREFD IBOTA IBF

* reference input, low-voltage cascode
xin VREFD IREF VSS VSS sg13_hv_nmos w=10u l=2u m=1 ; mirror unit, 50 uA, the sink in refresh_loop is m=5 of it
xinc IREF VCAS VREFD VSS sg13_hv_nmos w=10u l=1u m=1 ; holds the unit's drain at VREFD, like the regulated sink
xrf IREF VBN VSS rhigh w=0.5u l=15u ; about 40 kohm, with xcf filters reference noise off VBN
xcf VBN VSS cap_cmim w=40u l=40u ; 2.4 pF

* cascode gate for the mirrors
xpref PREF VBN VSS VSS sg13_hv_nmos w=2u l=2u ; 10 uA into the pmos mirror
xpd PREF PREF VDDA VDDA sg13_hv_pmos w=4u l=2u ; mirror input
xpo VCAS PREF VDDA VDDA sg13_hv_pmos w=4u l=2u ; 10 uA into the cascode diode
xcd VCAS VCAS VSS VSS sg13_hv_nmos w=0.5u l=2u ; four times the unit's current density, so VREFD sits about one overdrive up

* main source gate
xpb VBP VBP VDDA VDDA sg13_hv_pmos w=10u l=4u m=10 ; a whole cell's main source at its 225 uA, so VBP is near 2 kohm
xpbs VBPC VBN VSS VSS sg13_hv_nmos w=4.5u l=2u m=10 ; 225 uA, 4.5 units
xpbc VBP VCAS VBPC VSS sg13_hv_nmos w=4.5u l=1u m=10 ; keeps the drain at VREFD for an exact ratio
xcbp VBP VDDA cap_cmim w=40u l=40u ; 2.4 pF, quiets the main-source gate against VDDA

* cascode gate, diode stack with no amplifier
* the second diode is a copy of the cell cascodes, so S sits one diode drop of xbc1 under VDDA at every corner
xbc1 VBCM VBCM VDDA VDDA sg13_hv_pmos w=400u l=1u ; wide, so VDDA - S is 0.8 to 0.95 V and 1/gm stays small
xbc2 VBC VBC VBCM VDDA sg13_hv_pmos w=10u l=0.5u m=8 ; twice the cell cascode at twice its current, bulk on VDDA like it
xbcs VBC VBN VSS VSS sg13_hv_nmos w=10u l=2u m=10 ; 500 uA, the current that buys the low impedance
xcbc VBC VDDA cap_cmim w=75u l=75u m=12 ; 101 pF, takes the gate charge of the cascodes switched at a slot boundary

* splitter gate, replica unit from VDDD
xbsr VBS VBS VDDD VDDD sg13_lv_pmos w=16u l=2.7u m=1 ; one splitter unit at twice its current, so the splitter input sits about 45 mV under VDDD
xbss VBS VBN VSS VSS sg13_hv_nmos w=1.6u l=2u ; about 8 uA, two unit currents
xcbs VBS VDDD cap_cmim w=20u l=20u ; 0.6 pF

* loop biases, sunk from refresh_loop
xota IBOTA VBN VSS VSS sg13_hv_nmos w=2u l=2u ; 10 uA for clamp_ota
xfol IBF VBN VSS VSS sg13_hv_nmos w=4u l=2u ; 20 uA for the hold-bus follower

.ends bias
