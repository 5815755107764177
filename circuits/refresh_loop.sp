.subckt refresh_loop VDDA VSS CALB HB VBN VREFD IBOTA IBF

* reference sink
xsink VDDA VSS CALB VBN VREFD IBOTA gate gate reference_sink

* dominant pole
xcalb CALB VDDA cap_cmim w=62u l=62u ; 5.8 pF, with the bus load C_CALB over gm_trim is near 35 ns

* follower onto HB
xfbias IBF IBF VDDA VDDA sg13_hv_pmos w=20u l=2u ; takes the 20 uA from the bias block
xfsource HB IBF VDDA VDDA sg13_hv_pmos w=20u l=2u m=4 ; 80 uA
xfollow sense CALB HB HB sg13_hv_pmos w=40u l=1u ; about 1 V shift, gm near 0.45 mS

* anti-windup
* a cell that starts from 0 V drives CALB high before its hold switch closes, and with HB at VDDA the
* follower starves, so CALB is pulled down whenever the follower carries less than half its current
xsense sense sense VSS VSS sg13_hv_nmos w=10u l=1u ; diode on the follower drain, 80 uA
xcopy windup sense VSS VSS sg13_hv_nmos w=2.5u l=1u ; a quarter of the follower current, 20 uA in normal operation
xtrip windup IBF VDDA VDDA sg13_hv_pmos w=10u l=2u ; 10 uA against it, so windup sits near VSS until the follower falls under 40 uA
xcatch CALB windup VSS VSS sg13_hv_nmos w=2u l=1u ; off at VSS, sinks the windup charge when the follower starves

.ends refresh_loop
