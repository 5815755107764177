.subckt reference_sink VDDA VSS CALB VBN VREFD IBOTA CLAMP GATE

* five-unit mirror
xmirror drain VBN VSS VSS sg13_hv_nmos w=10u l=2u m=5 ; five units of the bias mirror input

* regulated cascode
* the clamp output and the cascode gate are separate ports, joined by the parent, so that the
* stability bench can open the clamp loop on an instance of this cell
xcascode CALB GATE drain VSS sg13_hv_nmos w=20u l=1u m=6 ; low vdsat for CALB headroom at ss_cold, low gate drive under the clamp
xota VDDA VSS VREFD drain CLAMP IBOTA clamp_ota

.ends reference_sink
