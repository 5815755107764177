csdac one refresh slot of a cell with the whole cell array, then the cell in service

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 50u
xbias vdda vddd 0 iref vbp vbc vbs vbn vrefd ibota ibf bias
xwvbc vbc 0 cparasitic c=500f ; cascode-gate bus

* position nodes, switch-pair common nodes and the splitter input
vpos0 pos0 0 0.7
vpos1 pos1 0 0.7
vpos2 pos2 0 0.7
vpos3 pos3 0 0.7
vpos4 pos4 0 0.7
vpos5 pos5 0 0.7
vpos6 pos6 0 0.7
vpos7 pos7 0 0.7
vpos8 pos8 0 0.7
vpos9 pos9 0 0.7
vpos10 pos10 0 0.7
vpos11 pos11 0 0.7
vpos12 pos12 0 0.7
vpos13 pos13 0 0.7
vpos14 pos14 0 0.7
vpos15 pos15 0 1.0

* slots of 1.28 us
* cells 0 and 1 start from 0 V and from VDDA at nominal trim, cells 2 and 3 from 0 V and VDDA with
* +23.4 uA at CALB, cell 4 is refreshed from near its trim, cells 6 and 7 start from 0 V and VDDA
* with -23.4 uA at CALB, then cell 5 holds the slot until cell 4 is due again
vsel0 sel0 0 pwl( 0 {vddd} 1280n {vddd} 1280.1n 0)
vhold0 hold0 0 pwl( 0 0 80n 0 80.1n {vddd} 1200n {vddd} 1200.1n 0)
xctl0 vdda vddd 0 vbc sel0 hold0 cgo0 cgc0 cgs0 hsw0 hswb0 cell_control
vsel1 sel1 0 pwl( 0 0 1280n 0 1280.1n {vddd} 2560n {vddd} 2560.1n 0)
vhold1 hold1 0 pwl( 0 0 1360n 0 1360.1n {vddd} 2480n {vddd} 2480.1n 0)
xctl1 vdda vddd 0 vbc sel1 hold1 cgo1 cgc1 cgs1 hsw1 hswb1 cell_control
vsel2 sel2 0 pwl( 0 0 2560n 0 2560.1n {vddd} 3840n {vddd} 3840.1n 0)
vhold2 hold2 0 pwl( 0 0 2640n 0 2640.1n {vddd} 3760n {vddd} 3760.1n 0)
xctl2 vdda vddd 0 vbc sel2 hold2 cgo2 cgc2 cgs2 hsw2 hswb2 cell_control
vsel4 sel4 0 pwl( 0 0 3840n 0 3840.1n {vddd} 5120n {vddd} 5120.1n 0)
vhold4 hold4 0 pwl( 0 0 3920n 0 3920.1n {vddd} 5040n {vddd} 5040.1n 0)
xctl4 vdda vddd 0 vbc sel4 hold4 cgo4 cgc4 cgs4 hsw4 hswb4 cell_control
vsel3 sel3 0 pwl( 0 0 5120n 0 5120.1n {vddd} 6400n {vddd} 6400.1n 0)
vhold3 hold3 0 pwl( 0 0 5200n 0 5200.1n {vddd} 6320n {vddd} 6320.1n 0)
xctl3 vdda vddd 0 vbc sel3 hold3 cgo3 cgc3 cgs3 hsw3 hswb3 cell_control
vsel6 sel6 0 pwl( 0 0 6400n 0 6400.1n {vddd} 7680n {vddd} 7680.1n 0)
vhold6 hold6 0 pwl( 0 0 6480n 0 6480.1n {vddd} 7600n {vddd} 7600.1n 0)
xctl6 vdda vddd 0 vbc sel6 hold6 cgo6 cgc6 cgs6 hsw6 hswb6 cell_control
vsel7 sel7 0 pwl( 0 0 7680n 0 7680.1n {vddd} 8960n {vddd} 8960.1n 0)
vhold7 hold7 0 pwl( 0 0 7760n 0 7760.1n {vddd} 8880n {vddd} 8880.1n 0)
xctl7 vdda vddd 0 vbc sel7 hold7 cgo7 cgc7 cgs7 hsw7 hswb7 cell_control
vsel5 sel5 0 pwl( 0 0 8960n 0 8960.1n {vddd})
vhold5 hold5 0 pwl( 0 0 9040n 0 9040.1n {vddd})
xctl5 vdda vddd 0 vbc sel5 hold5 cgo5 cgc5 cgs5 hsw5 hswb5 cell_control

* cell array and refresh loop
* cells that keep their state through the run have their gates tied to the levels that cell_control holds
xarray vdda 0 vbp cgo0 cgo1 cgo2 cgo3 cgo4 cgo5 cgo6 cgo7 vbc vbc vbc vbc vbc vbc vbc vbc cgs0 cgs1
+ cgs2 cgs3 cgs4 cgs5 cgs6 cgs7 vdda vdda vdda vdda vdda vdda vdda vdda cgc0 cgc1 cgc2 cgc3 cgc4
+ cgc5 cgc6 cgc7 vdda vdda vdda vdda vdda vdda vdda vdda vdda hsw0 hsw1 hsw2 hsw3 hsw4 hsw5 hsw6
+ hsw7 vdda vdda vdda vdda vdda vdda vdda vdda vdda hswb0 hswb1 hswb2 hswb3 hswb4 hswb5 hswb6 hswb7
+ 0 0 0 0 0 0 0 0 0 pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 pos8 pos9 pos10 pos11 pos12 pos13 pos14
+ pos15 calb hb cell_array
xloop vdda 0 calb hb vbn vrefd ibota ibf refresh_loop

* test current at CALB that trims cells 2, 3, 6 and 7 to the ends of their range
itest vdda calb pwl( 0 0 2560n 0 2561n 23.4u 3840n 23.4u 3841n 0 5120n 0 5121n 23.4u 6400n 23.4u
+ 6401n -23.4u 8960n -23.4u 8961n 0)

* hold nodes at the start, each starting cell at its rail, the rest near their trim
.ic v(xarray.xcell0.hold)=0 v(xarray.xcell1.hold)={vdd} v(xarray.xcell2.hold)=0
+ v(xarray.xcell3.hold)={vdd} v(xarray.xcell4.hold)={vdd-0.92} v(xarray.xcell5.hold)={vdd-0.92}
+ v(xarray.xcell6.hold)=0 v(xarray.xcell7.hold)={vdd} v(xarray.xcell8.hold)={vdd-0.92}
+ v(xarray.xcell9.hold)={vdd-0.92} v(xarray.xcell10.hold)={vdd-0.92}
+ v(xarray.xcell11.hold)={vdd-0.92} v(xarray.xcell12.hold)={vdd-0.92}
+ v(xarray.xcell13.hold)={vdd-0.92} v(xarray.xcell14.hold)={vdd-0.92}
+ v(xarray.xcell15.hold)={vdd-0.92} v(xarray.xspare.hold)={vdd-0.92}

* the array keeps to labelled nodes, because an extracted array renumbers its devices
.save v(calb) v(vrefd) v(xloop.xsink.drain) i(vpos0) i(vpos1) i(vpos2) i(vpos3) i(vpos4) i(vpos6)
+ i(vpos7) @n.xloop.xsink.xmirror.nsg13_hv_nmos[ids] @n.xloop.xsink.xmirror.nsg13_hv_nmos[gds]
* KLU ran this deck 1.2 times faster than the default solver, with the same figures
.options klu
.tran 1n 25610n 0 50n

.control
run

* loop reference
* a loop that has run into a rail leaves the sink drain far from VREFD, and then the sink current is
* taken back to a drain at VREFD so that the cells show the error
meas tran reference find @n.xloop.xsink.xmirror.nsg13_hv_nmos[ids] at=25600n
meas tran sinkgds find @n.xloop.xsink.xmirror.nsg13_hv_nmos[gds] at=25600n
meas tran sinkdrain find v(xloop.xsink.drain) at=25600n
meas tran refdrain find v(vrefd) at=25600n
if abs(refdrain - sinkdrain) > 10m
  let reference = reference + sinkgds*(refdrain - sinkdrain)
end

* cell errors at the end of the period
meas tran residualcell find i(vpos4) at=25600n
meas tran aftercell find i(vpos4) at=5320n
let lsb = 250u/64
let residual_lsb = abs(residualcell - reference)/lsb
let droop_lsb = abs(residualcell - aftercell)/lsb

* start-up from either rail with the bias settled (the run starts from its operating point on DC
* supplies), each cell against the current that its slot asked of it
meas tran lownominal find i(vpos0) at=25600n
meas tran highnominal find i(vpos1) at=25600n
meas tran lowweak find i(vpos2) at=25600n
meas tran highweak find i(vpos3) at=25600n
meas tran lowstrong find i(vpos6) at=25600n
meas tran highstrong find i(vpos7) at=25600n
let startup_nominal_lsb = abs(lownominal - reference)/lsb
if abs(highnominal - reference)/lsb > startup_nominal_lsb
  let startup_nominal_lsb = abs(highnominal - reference)/lsb
end
let startup_trim_lsb = abs(lowweak - reference + 23.4u)/lsb
if abs(highweak - reference + 23.4u)/lsb > startup_trim_lsb
  let startup_trim_lsb = abs(highweak - reference + 23.4u)/lsb
end
if abs(lowstrong - reference - 23.4u)/lsb > startup_trim_lsb
  let startup_trim_lsb = abs(lowstrong - reference - 23.4u)/lsb
end
if abs(highstrong - reference - 23.4u)/lsb > startup_trim_lsb
  let startup_trim_lsb = abs(highstrong - reference - 23.4u)/lsb
end
let startup_lsb = startup_nominal_lsb
if startup_trim_lsb > startup_lsb
  let startup_lsb = startup_trim_lsb
end

echo "residual_lsb = $&residual_lsb"
echo "startup_lsb = $&startup_lsb"
echo "startup_nominal_lsb = $&startup_nominal_lsb"
echo "startup_trim_lsb = $&startup_trim_lsb"
echo "droop_lsb = $&droop_lsb"
.endc

.end
