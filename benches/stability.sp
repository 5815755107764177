csdac refresh loop and clamp loop stability by Tian's method

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 50u
xbias vdda vddd 0 iref vbp vbc vbs vbn vrefd ibota ibf bias
xwvbc vbc 0 cparasitic c=500f

* position nodes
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

* cell 0 in its slot with the hold switch closed
xctl0 vdda vddd 0 vbc vddd vddd cgo0 cgc0 cgs0 hsw0 hswb0 cell_control
* the idle cells have their gates tied to the levels that cell_control holds
xarray vdda 0 vbp cgo0 vbc vbc vbc vbc vbc vbc vbc vbc vbc vbc vbc vbc vbc vbc vbc cgs0 vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda cgc0 vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda hsw0 vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda hswb0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pos0 pos1 pos2
+ pos3 pos4 pos5 pos6 pos7 pos8 pos9 pos10 pos11 pos12 pos13 pos14 pos15 calb hbarray cell_array
xloop vdda 0 calb hbloop vbn vrefd ibota ibf refresh_loop

* refresh loop broken between the follower and the hold bus
vprobe hbarray hbloop dc 0 ac 1
iprobe 0 hbarray dc 0 ac 0

* test current that trims the cell to an end of its range
itest vdda calb dc 0 ac 0

* clamp loop opened on a second reference sink with its own bias, its CALB held at the loop's
* operating point
irefclamp vdda irefclamp 50u
xbiasclamp vdda vddd 0 irefclamp vbpclamp vbcclamp vbsclamp vbnclamp vrefdclamp ibotaclamp ibfclamp bias
vcalbclamp calbclamp 0 1.5
xsinkclamp vdda 0 calbclamp vbnclamp vrefdclamp ibotaclamp otaout gateclamp reference_sink
vclampprobe gateclamp otaout dc 0 ac 1
iclampprobe 0 gateclamp dc 0 ac 0

* idle hold nodes at a nominal trim, as their capacitors keep them through a slot
vidle1 xarray.xcell1.hold 0 {vdd-0.92}
vidle2 xarray.xcell2.hold 0 {vdd-0.92}
vidle3 xarray.xcell3.hold 0 {vdd-0.92}
vidle4 xarray.xcell4.hold 0 {vdd-0.92}
vidle5 xarray.xcell5.hold 0 {vdd-0.92}
vidle6 xarray.xcell6.hold 0 {vdd-0.92}
vidle7 xarray.xcell7.hold 0 {vdd-0.92}
vidle8 xarray.xcell8.hold 0 {vdd-0.92}
vidle9 xarray.xcell9.hold 0 {vdd-0.92}
vidle10 xarray.xcell10.hold 0 {vdd-0.92}
vidle11 xarray.xcell11.hold 0 {vdd-0.92}
vidle12 xarray.xcell12.hold 0 {vdd-0.92}
vidle13 xarray.xcell13.hold 0 {vdd-0.92}
vidle14 xarray.xcell14.hold 0 {vdd-0.92}
vidle15 xarray.xcell15.hold 0 {vdd-0.92}
vidlespare xarray.xspare.hold 0 {vdd-0.92}

* start near the loop's own operating point
.nodeset v(xarray.xcell0.hold)={vdd-0.92} v(hbarray)={vdd-0.92} v(hbloop)={vdd-0.92} v(calb)={vdd-1.93}

.control
let refresh_pm = 1000
let clamp_pm = 1000
let refresh_ugf = 0
let clamp_ugf = 0
let lsb = 250u/64
let trim = 0
let noise_nominal = -1
let noise_low = -1
let noise_high = -1
let noise_worst = 0
let refresh_dead = 0
let clamp_dead = 0

* nominal trim and both ends of the range, worst case kept
foreach current 0 23.4u -23.4u
  alter itest dc = $current
  alter itest acmag = 0
  alter vprobe acmag = 1
  alter vclampprobe acmag = 1
  alter iprobe acmag = 0
  alter iclampprobe acmag = 0
  op
  let calbop = v(calb)
  alter vcalbclamp dc = $&calbop

  * voltage injection
  ac dec 10 1k 1g
  let tvrefresh = -v(hbloop)/v(hbarray)
  let tvclamp = -v(otaout)/v(gateclamp)
  set voltplot = $curplot

  * current injection
  alter vprobe acmag = 0
  alter vclampprobe acmag = 0
  alter iprobe acmag = 1
  alter iclampprobe acmag = 1
  ac dec 10 1k 1g
  let tirefresh = i(vprobe)/(1-i(vprobe))
  let ticlamp = i(vclampprobe)/(1-i(vclampprobe))

  * loop gain
  let trefresh = ({$voltplot}.tvrefresh*tirefresh-1)/({$voltplot}.tvrefresh+tirefresh+2)
  let tclamp = ({$voltplot}.tvclamp*ticlamp-1)/({$voltplot}.tvclamp+ticlamp+2)
  let magrefresh = mag(trefresh)
  let magclamp = mag(tclamp)
  let phrefresh = 180/pi*cph(trefresh)
  let phclamp = 180/pi*cph(tclamp)
  * a failed meas keeps its old value, so a loop with no crossover is marked here and its
  * figures are left unprinted, which fails its row
  let ugfrefresh = -1
  let ugfclamp = -1
  meas ac ugfrefresh when magrefresh=1 fall=1
  meas ac ugfclamp when magclamp=1 fall=1
  if ugfrefresh < 0
    let refresh_dead = 1
  end
  if ugfclamp < 0
    let clamp_dead = 1
  end
  meas ac phaserefresh find phrefresh at=$&ugfrefresh
  meas ac phaseclamp find phclamp at=$&ugfclamp
  let pm = 180 + phaserefresh
  while pm > 180
    let pm = pm - 360
  end
  if pm < refresh_pm
    let refresh_pm = pm
  end
  let pm = 180 + phaseclamp
  while pm > 180
    let pm = pm - 360
  end
  if pm < clamp_pm
    let clamp_pm = pm
  end
  if ugfrefresh > refresh_ugf
    let refresh_ugf = ugfrefresh
  end
  if ugfclamp > clamp_ugf
    let clamp_ugf = ugfclamp
  end

  * noise sampled onto the hold node
  * the hold voltage over the test current at the lowest frequency is 1/gm of the trim source, so it
  * refers the hold-node noise to the cell current
  alter itest acmag = 1
  noise v(xarray.xcell0.hold) itest dec 20 1k 1g
  set totalplot = $curplot
  setplot previous
  let noiselsb = {$totalplot}.onoise_total*inoise_spectrum[0]/onoise_spectrum[0]/lsb
  if trim = 0
    let noise_nominal = noiselsb
  end
  if trim = 1
    let noise_low = noiselsb
  end
  if trim = 2
    let noise_high = noiselsb
  end
  if noiselsb > noise_worst
    let noise_worst = noiselsb
  end
  let trim = trim + 1
end

let refresh_ugf_mhz = refresh_ugf/1e6
let clamp_ugf_mhz = clamp_ugf/1e6
if clamp_dead = 0
  echo "clamp_pm_deg = $&clamp_pm"
  echo "clamp_ugf_mhz = $&clamp_ugf_mhz"
else
  echo "stability: the clamp loop gain never crosses 1"
end
if refresh_dead = 0
  echo "refresh_pm_deg = $&refresh_pm"
  echo "refresh_ugf_mhz = $&refresh_ugf_mhz"
else
  echo "stability: the refresh loop gain never crosses 1"
end
echo "refresh_noise_lsb = $&noise_worst"
echo "refresh_noise_nominal_lsb = $&noise_nominal"
echo "refresh_noise_low_lsb = $&noise_low"
echo "refresh_noise_high_lsb = $&noise_high"
.endc

.end
