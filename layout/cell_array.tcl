set pitch 26.5
set columns 17
set spare 16
set x0 27.5
set width 477.5
set ytop 87.0

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc via {layer x y} {
    set n [string index $layer end]
    foreach metal [list metal$n metal[expr {$n + 1}]] {
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hbar {layer y x1 x2 {h 0.25}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vline {layer x y1 y2 {h 0.2}} {
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc name {text layer x y {port 0}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $text c $layer
    if {$port > 0} {
        port make $port
    }
}

# metal1 up to metal4 at a lane. The vias step sideways by dir, because magic holds one contact
# type in a tile and will not stack them.
proc stack {x y dir} {
    set x1 [expr {$x + 1.1 * $dir}]
    set x2 [expr {$x + 0.55 * $dir}]
    rect metal1 [expr {min($x, $x1) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $x1) + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {min($x2, $x1) - 0.2}] [expr {$y - 0.2}] [expr {max($x2, $x1) + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {min($x, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $x2) + 0.2}] [expr {$y + 0.2}]
    via via1 $x1 $y
    via via2 $x2 $y
    via via3 $x $y
}

# devices
set devices [dict create]
proc device {key w l nf args} {
    global devices
    dict set devices $key [list $w $l $nf \
        [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l $l nf $nf {*}$args]]
}

proc place {key x y} {
    global devices
    lassign [dict get $devices $key] w l nf cell
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0
}

# the kit draws fingers at a pitch of l + 0.38 and its gate contacts 0.22 outside the channel
proc strips {key x parity} {
    global devices
    lassign [dict get $devices $key] w l nf
    set pitch [expr {$l + 0.38}]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$parity eq "all" || ($parity eq "drain") == ($i % 2 == 0)} {
            lappend result [expr {$x + ($i - $nf / 2.0) * $pitch}]
        }
    }
    return $result
}

proc fingers {key x} {
    global devices
    lassign [dict get $devices $key] w l nf
    set pitch [expr {$l + 0.38}]
    set result {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend result [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    return $result
}

# strips of one kind onto a metal3 bar
proc tap {key x parity bar_y {x_to {}}} {
    set xs [strips $key $x $parity]
    foreach sx $xs {
        via via2 $sx $bar_y
    }
    set left [expr {[lindex $xs 0] - 0.25}]
    set right [expr {[lindex $xs end] + 0.25}]
    if {$x_to ne {}} {
        set left [expr {min($left, $x_to - 0.2)}]
        set right [expr {max($right, $x_to + 0.2)}]
    }
    hbar metal3 $bar_y $left $right
}

proc gate_y {key y side} {
    global devices
    lassign [dict get $devices $key] w
    return [expr {$y + $side * ($w / 2.0 + 0.22)}]
}

# the kit's contacts on short fingers are under the metal2 minimum area, so each is lengthened outwards
proc gate_bar {key x y side} {
    set xs [fingers $key $x]
    set gy [gate_y $key $y $side]
    hbar metal1 $gy [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] 0.105
    foreach fx $xs {
        vline metal2 $fx [expr {$gy - 0.145 * $side}] [expr {$gy + 0.345 * $side}] 0.19
    }
}

# a dummy's gate, from its bottom contacts onto its first strip
proc tie_gate {key x y} {
    global devices
    lassign [dict get $devices $key] w
    gate_bar $key $x $y -1
    set sx [lindex [strips $key $x all] 0]
    set px [lindex [fingers $key $x] 0]
    rect metal1 [expr {$sx - 0.15}] [expr {$y - $w / 2.0 - 0.325}] $px [expr {$y - $w / 2.0 + 0.2}]
}

device main 10 4 5 topc 1 botc 0
device end_dummy 10 4 2 topc 0 botc 1
device row_dummy 2 4 5 topc 0 botc 1
device row_end_dummy 2 4 2 topc 0 botc 1
device cascode 10 0.5 4 topc 0 botc 1
device hold 25 20 1 topc 1 botc 0
device trim 20 1 1 topc 1 botc 0
device switch 6 0.4 1 topc 1 botc 0
device switch_dummy 3 0.4 1 topc 1 botc 0
set limit [magic::gencell_makecell sg13g2::rppd w 1 l 15 guard 0 bar 0]
set shunt [magic::gencell_makecell sg13g2::cap_cmim w 11.5 l 11.5]

load cell_array
box values 0 0 0 0

proc cx {k} {
    global x0 pitch
    return [expr {$x0 + $k * $pitch}]
}

proc instance_of {k} {
    global spare
    if {$k == $spare} { return xspare }
    return xcell$k
}

# rows
set y_calb 2.3
set y_cascode 11.0
set y_dummy_low 20.5
set y_main_a 27.5
set y_main_b 38.6
set y_dummy_high 45.8
set y_hold 61.9
set y_switch 78.6
set y_switch_dummy 77.1
set y_hb 85.8
set taps {4.3 17.5 48.1 83.5}

set x_first [expr {[cx 0] - 11.1 - 1.0 - 4.53}]
set x_last [expr {[cx 16] + 11.1 + 1.0 + 4.53}]
set lane_vdda_left 1.0
set lane_vdda_right [expr {$width - 1.0}]
set lane_vbp 3.0

# well, taps and substrate tie
rect nwell 0.5 3.0 [expr {$width - 0.5}] 84.7
foreach y $taps {
    rect hvnsd 1.2 [expr {$y - 0.5}] [expr {$width - 1.2}] [expr {$y + 0.5}]
    rect hvnsc 1.5 [expr {$y - 0.15}] [expr {$width - 1.5}] [expr {$y + 0.15}]
    hbar metal1 $y 0.6 [expr {$width - 0.6}] 0.3
    stack $lane_vdda_left $y 1
    stack $lane_vdda_right $y -1
}
rect psd 0.5 0.5 [expr {$width - 0.5}] 1.5
rect psc 0.8 0.85 [expr {$width - 0.8}] 1.15
hbar metal1 1.0 0.6 [expr {$width - 0.6}] 0.3
name VSS metal1 0.8 1.0 2

# main sources in common centroid, half A of cell k below column k, half B above column 16-k
foreach {y lane} [list $y_main_a 11.4 $y_main_b 12.6] {
    for {set c 0} {$c < $columns} {incr c} {
        set x [cx $c]
        place main $x $y
        tap main $x drain [expr {$y - 3.5}] [expr {$x + $lane}]
        via via3 [expr {$x + $lane}] [expr {$y - 3.5}]
        foreach sx [strips main $x source] {
            via via2 $sx [expr {$y + 3.5}]
        }
    }
    foreach x [list $x_first $x_last] {
        place end_dummy $x $y
        tie_gate end_dummy $x $y
        foreach sx [strips end_dummy $x all] {
            via via2 $sx [expr {$y + 3.5}]
        }
    }
    hbar metal3 [expr {$y + 3.5}] 0.8 [expr {$width - 0.8}]
    via via3 $lane_vdda_left [expr {$y + 3.5}]
    via via3 $lane_vdda_right [expr {$y + 3.5}]

    set gy [gate_y main $y 1]
    set gx [lindex [fingers main [cx 0]] 0]
    hbar metal1 $gy [expr {$gx - 0.15}] [expr {[lindex [fingers main [cx 16]] end] + 0.15}] 0.105
    via via2 $gx $gy
    hbar metal3 $gy [expr {$lane_vbp - 0.2}] $gx
    via via3 $lane_vbp $gy
}
vline metal4 $lane_vbp [gate_y main $y_main_a 1] [gate_y main $y_main_b 1]
name VBP metal4 $lane_vbp 35.0 3

foreach y [list $y_dummy_low $y_dummy_high] {
    for {set c 0} {$c < $columns} {incr c} {
        set x [cx $c]
        place row_dummy $x $y
        tie_gate row_dummy $x $y
        foreach sx [strips row_dummy $x all] { via via2 $sx $y }
    }
    foreach x [list $x_first $x_last] {
        place row_end_dummy $x $y
        tie_gate row_end_dummy $x $y
        foreach sx [strips row_end_dummy $x all] { via via2 $sx $y }
    }
    hbar metal3 $y 0.8 [expr {$width - 0.8}]
    via via3 $lane_vdda_left $y
    via via3 $lane_vdda_right $y
}

# cross tracks of the S nodes on metal5
for {set k 0} {$k < $columns} {incr k} {
    set ty [expr {24.0 + $k * 1.1}]
    set xa [expr {[cx $k] + 11.4}]
    set xb [expr {[cx [expr {16 - $k}]] + 12.6}]
    hbar metal5 $ty [expr {min($xa, $xb) - 0.2}] [expr {max($xa, $xb) + 0.2}] 0.2
    via via4 $xa $ty
    via via4 $xb $ty
    vline metal4 $xb $ty [expr {$y_main_b - 3.5}]
}

# cascodes, hold row and switches of each column
set y0 $y_cascode
for {set k 0} {$k < $columns} {incr k} {
    set x [cx $k]
    set cell [instance_of $k]
    set lane_s [expr {$x + 11.4}]

    # cascodes
    if {$k != $spare} {
        set x_out [expr {$x - 7.0}]
        set x_spare [expr {$x - 2.0}]
        place cascode $x_out $y0
        place cascode $x_spare $y0
        tap cascode $x_out source [expr {$y0 + 3.5}] $lane_s
        tap cascode $x_spare source [expr {$y0 + 1.5}] [expr {$x + 6.0}]
        via via3 [expr {$x + 6.0}] [expr {$y0 + 1.5}]
        vline metal4 [expr {$x + 6.0}] [expr {$y0 + 1.5}] [expr {$y0 + 2.5}]
        via via4 [expr {$x + 6.0}] [expr {$y0 + 2.5}]
        tap cascode $x_out drain [expr {$y0 - 1.5}] [expr {$x - 11.0}]
        tap cascode $x_spare drain [expr {$y0 - 1.5}] [expr {$x - 11.0}]
        via via3 [expr {$x - 11.0}] [expr {$y0 - 1.5}]
        vline metal4 [expr {$x - 11.0}] 0.0 [expr {$y0 - 1.5}]
        name POS$k metal4 [expr {$x - 11.0}] 0.2 [expr {87 + $k}]
        foreach {xd gate port} [list $x_out CGO$k [expr {4 + $k}] $x_spare CGS$k [expr {20 + $k}]] {
            gate_bar cascode $xd $y0 -1
            set gx [lindex [fingers cascode $xd] 0]
            vline metal2 $gx 0.0 [gate_y cascode $y0 -1] 0.15
            name $gate metal2 $gx 0.2 $port
        }
    }
    set x_cal [expr {$x + 3.5}]
    place cascode $x_cal $y0
    tap cascode $x_cal source [expr {$y0 + 3.5}] $lane_s
    tap cascode $x_cal drain [expr {$y0 - 3.5}] [expr {$x + 8.0}]
    via via3 [expr {$x + 8.0}] [expr {$y0 - 3.5}]
    vline metal4 [expr {$x + 8.0}] $y_calb [expr {$y0 - 3.5}]
    via via3 [expr {$x + 8.0}] $y_calb
    gate_bar cascode $x_cal $y0 -1
    set gx [lindex [fingers cascode $x_cal] 0]
    vline metal2 $gx 0.0 [gate_y cascode $y0 -1] 0.15
    name CGC$k metal2 $gx 0.2 [expr {36 + $k}]
    via via3 $lane_s [expr {$y0 + 3.5}]

    # hold capacitor, trim source and limit resistor
    set x_hold [expr {$x - 2.65}]
    set x_trim [expr {$x + 9.0}]
    set y_trim [expr {$y_hold + 2.5}]
    set y_limit [expr {$y_hold + 1.22}]
    place hold $x_hold $y_hold
    place trim $x_trim $y_trim
    box values [snap $lane_s] [snap $y_limit] [snap $lane_s] [snap $y_limit]
    getcell $limit child 0 0
    foreach sx [concat [strips hold $x_hold all] [strips trim $x_trim source]] {
        via via2 $sx $y_hold
    }
    set sx_trim [lindex [strips trim $x_trim drain] 0]
    set y_top [expr {$y_limit + 7.78}]
    set y_bottom [expr {$y_limit - 7.78}]
    via via2 $sx_trim $y_top
    via via2 $lane_s $y_top
    hbar metal3 $y_top [expr {$sx_trim - 0.25}] [expr {$lane_s + 0.3}]
    name ${cell}_trim metal3 [expr {$lane_s - 1.0}] $y_top
    via via2 $lane_s $y_bottom
    vline metal3 $lane_s [expr {$y_bottom - 0.8}] [expr {$y_bottom + 0.2}] 0.25
    via via3 $lane_s [expr {$y_bottom - 0.6}]
    vline metal4 $lane_s [expr {$y0 + 2.3}] [expr {$y_bottom - 0.6}]
    name ${cell}_s metal4 $lane_s 20.0

    # hold node on the capacitor's gate contact
    set y_node [gate_y hold $y_hold 1]
    hbar metal1 $y_node [expr {$x_hold - 9.9}] [expr {$x_trim + 0.4}] 0.105
    name ${cell}_hold metal1 [expr {$x + 2.0}] $y_node

    # hold switch and its dummy
    set x_switch [expr {$x - 8.0}]
    set x_dummy [expr {$x - 5.0}]
    place switch $x_switch $y_switch
    place switch_dummy $x_dummy $y_switch_dummy
    set hold_strips [concat [strips switch $x_switch source] [strips switch_dummy $x_dummy all]]
    foreach sx $hold_strips {
        vline metal2 $sx $y_node [expr {$y_switch_dummy - 1.0}] 0.1
    }
    set sx_hb [lindex [strips switch $x_switch drain] 0]
    via via2 $sx_hb $y_switch
    hbar metal3 $y_switch [expr {$x - 10.5 - 0.2}] [expr {$sx_hb + 0.25}]
    via via3 [expr {$x - 10.5}] $y_switch
    vline metal4 [expr {$x - 10.5}] $y_switch $y_hb
    via via3 [expr {$x - 10.5}] $y_hb
    foreach {xd key yd gate port} [list $x_switch switch $y_switch HSW$k [expr {53 + $k}] \
            $x_dummy switch_dummy $y_switch_dummy HSWB$k [expr {70 + $k}]] {
        vline metal2 $xd [gate_y $key $yd 1] $ytop 0.15
        name $gate metal2 $xd [expr {$ytop - 0.2}] $port
    }
}
hbar metal5 [expr {$y0 + 2.5}] [expr {[cx 0] + 5.8}] [expr {[cx 16] + 11.6}] 0.2
via via4 [expr {[cx 16] + 11.4}] [expr {$y0 + 2.5}]

# S-node capacitors of the cells
# each cell's S node gets the capacitance that the spare's 15 extra cascodes and its wiring across
# the array add to its own, so that a cell and the spare dip and recover alike at a slot boundary
set y_shunt 50.0
for {set k 0} {$k < $columns} {incr k} {
    if {$k == $spare} { continue }
    set x [cx $k]
    box values [snap [expr {$x + 5.3}]] [snap $y_shunt] [snap [expr {$x + 5.3}]] [snap $y_shunt]
    getcell $shunt child 0 0
    via via4 [expr {$x + 11.4}] [expr {$y_shunt - 4.0}]
}
hbar metal6 $y_shunt 0.6 [expr {$width - 0.6}] 1.0
foreach x [list 1.6 [expr {$width - 1.6}]] lane [list $lane_vdda_left $lane_vdda_right] {
    rect metal5 [expr {min($x, $lane) - 1.0}] [expr {$y_shunt - 1.0}] [expr {max($x, $lane) + 1.0}] [expr {$y_shunt + 1.0}]
    rect via5 [expr {$x - 0.45}] [expr {$y_shunt - 0.45}] [expr {$x + 0.45}] [expr {$y_shunt + 0.45}]
    via via4 $lane $y_shunt
}

# shared buses
hbar metal3 $y_calb [expr {[cx 0] + 7.8}] [expr {[cx 16] + 8.2}] 0.3
name CALB metal3 [expr {[cx 0] + 8.0}] $y_calb 103
hbar metal3 $y_hb [expr {[cx 0] - 10.7}] [expr {[cx 16] - 10.3}] 0.3
name HB metal3 [expr {[cx 0] - 10.5}] $y_hb 104

# supply
hbar metal3 $y_hold 0.8 [expr {$width - 0.8}]
via via3 $lane_vdda_left $y_hold
via via3 $lane_vdda_right $y_hold
vline metal4 $lane_vdda_left 3.5 84.0
vline metal4 $lane_vdda_right 3.5 84.0
name VDDA metal4 $lane_vdda_left 40.0 1

select top cell
puts "cell_array bbox [box values]"
gds write cell_array.gds
quit -noprompt
