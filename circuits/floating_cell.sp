.subckt floating_cell VDDA VBP CGO CGC HSW HSWB POS CALB HB

xmain s VBP VDDA VDDA sg13_hv_pmos w=10u l=4u m=10 ; ten units of the bias mirror, 225 uA
xtrim trim hold VDDA VDDA sg13_hv_pmos w=20u l=1u ; covers 1.6 to 48.4 uA within the hold range at every corner
xlimit trim s VDDA rppd w=1u l=15u ; about 4 kohm, caps the trim current when the hold node starts at 0 V

xcasout POS CGO s VDDA sg13_hv_pmos w=10u l=0.5u m=4 ; vdsat near 0.3 V at 250 uA
xcascal CALB CGC s VDDA sg13_hv_pmos w=10u l=0.5u m=4 ; equal to the output cascode so s keeps its voltage

xswitch HB HSW hold VDDA sg13_hv_pmos w=6u l=0.4u ; 2 kohm at most, its pole with the hold capacitor is far above the loop crossover
xdummy hold HSWB hold VDDA sg13_hv_pmos w=3u l=0.4u ; half the switch, takes back its channel charge
xhold VDDA hold VDDA VDDA sg13_hv_pmos w=25u l=20u ; about 2 pF in inversion
xshunt VDDA s cap_cmim w=11.5u l=11.5u ; the load that the spare's S node has beyond a cell's, so both dip alike at a handover

.ends floating_cell
