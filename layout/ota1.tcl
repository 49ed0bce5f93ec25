# Every net has a vertical Metal4 trunk between the passives (left) and the transistor rows (right).
# Each row takes its sources and drains down on Metal2 to Metal3 tracks below it and its gates up to
# tracks above it, so two nets can meet only where a via is placed.

set gds_out build/layout/ota1.gds

# miller capacitor, four squares a side
set miller_side 21.0

# grid and pitches
set track_width 0.7
set track_pitch 1.3
set trunk_width 1.0
set trunk_pitch 2.0
set device_gap 2.0

set trunk_order {sense zp outp vss outn zn o1p vdd o1n cmc cmd vcm ctail tail ap an inp inn vc vcs pb ib}

drc off
load ota1
box 0 0 0 0

proc q {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc instance_box {name} {
    select cell $name
    set corners [box values]
    select clear
    return $corners
}

proc label_at {name} {
    findlabel $name
    set corners [box values]
    return [list [expr {([lindex $corners 0] + [lindex $corners 2]) / 2.0}] \
                 [expr {([lindex $corners 1] + [lindex $corners 3]) / 2.0}]]
}

# trunks

set trunk_x [dict create]
set index 0
foreach net $trunk_order {
    dict set trunk_x $net [expr {$index * $trunk_pitch + $trunk_width / 2.0}]
    incr index
}
set rows_x [expr {[llength $trunk_order] * $trunk_pitch + 4.0}]
set trunk_span [dict create]

proc reach {net y} {
    global trunk_span
    if {[dict exists $trunk_span $net]} {
        lassign [dict get $trunk_span $net] low high
        dict set trunk_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set trunk_span $net [list $y $y]
    }
}

# metal3 track from its trunk to the right
proc track {net y x_end} {
    global trunk_x track_width
    set x [dict get $trunk_x $net]
    set half [expr {$track_width / 2.0}]
    rect m3 [expr {$x - 0.5}] [expr {$y - $half}] [expr {$x_end + 0.3}] [expr {$y + $half}]
    square via3 $x $y 0.4
    reach $net $y
}

# metal5 strap from the left into its trunk
proc strap {net y x_start} {
    global trunk_x
    set x [dict get $trunk_x $net]
    rect m5 $x_start [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$y + 0.4}]
    square via4 $x $y 0.6
    reach $net $y
}

# metal2 up to metal5, stepping by pitch in y so that no two cuts share a plane
proc stack {x y step} {
    square via2 $x $y 0.4
    set y3 [expr {$y + $step}]
    set y4 [expr {$y + 2 * $step}]
    rect m3 [expr {$x - 0.3}] [expr {min($y, $y3) - 0.3}] [expr {$x + 0.3}] [expr {max($y, $y3) + 0.3}]
    square via3 $x $y3 0.4
    rect m4 [expr {$x - 0.4}] [expr {min($y3, $y4) - 0.4}] [expr {$x + 0.4}] [expr {max($y3, $y4) + 0.4}]
    square via4 $x $y4 0.6
    return $y4
}

# transistor rows
#
# a device is {name type w l nf drain source gate}; fingers alternate drain, source, drain from the left

set row_floor 0.0

proc mosrow {kind devices} {
    global row_floor rows_x device_gap track_pitch

    set tie [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    set sd_nets {}
    set gate_nets {}
    foreach device $devices {
        lassign $device name type w l nf drain source gate
        foreach net [list $drain $source] {
            if {[lsearch $sd_nets $net] < 0} {lappend sd_nets $net}
        }
        if {[lsearch $gate_nets $gate] < 0} {lappend gate_nets $gate}
    }
    if {[lsearch $sd_nets $tie] < 0} {lappend sd_nets $tie}

    set sd_y [dict create]
    set y [expr {$row_floor + 1.5}]
    foreach net $sd_nets {
        dict set sd_y $net $y
        set y [expr {$y + $track_pitch}]
    }
    set tap_y [expr {$y + 0.6}]
    set base_y [expr {$tap_y + 1.4}]

    set x $rows_x
    set stubs {}
    set gates {}
    set top $base_y
    foreach device $devices {
        lassign $device name type w l nf drain source gate
        box [q $x]um [q $base_y]um [q $x]um [q $base_y]um
        magic::gencell sg13g2::$type $name w $w l $l nf $nf conn_gates 1 botc 0 \
            viasrc 80 viadrn 80
        set first [label_at $name/[expr {$nf == 1 ? "D" : "D0"}]]
        set center_y [lindex $first 1]
        set pitch [expr {$l + 0.38}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            lappend stubs [list [expr {[lindex $first 0] + $k * $pitch}] $center_y $net]
        }
        set gate_at [label_at $name/G]
        lappend gates [list {*}$gate_at $gate]
        set corners [instance_box $name]
        set top [expr {max($top, [lindex $corners 3])}]
        set x [expr {[lindex $corners 2] + $device_gap}]
    }
    set right [expr {$x - $device_gap}]

    # substrate or well ties under the devices
    box [q [expr {$rows_x - 0.5}]]um [q [expr {$tap_y - 0.15}]]um [q [expr {$right + 0.5}]]um [q [expr {$tap_y + 0.15}]]um
    if {$kind eq "pmos"} {
        paint nsc
        box grow c 0.07um
        paint nsd
        rect nwell [expr {$rows_x - 1.5}] [expr {$tap_y - 1.0}] [expr {$right + 1.5}] [expr {$top}]
    } else {
        paint psc
        box grow c 0.07um
        paint psd
    }
    rect m1 [expr {$rows_x - 0.6}] [expr {$tap_y - 0.2}] [expr {$right + 0.6}] [expr {$tap_y + 0.2}]

    # sources and drains down to their tracks
    set reach_x [dict create]
    foreach stub $stubs {
        lassign $stub sx sy net
        set ty [dict get $sd_y $net]
        rect m2 [expr {$sx - 0.15}] [expr {$ty - 0.2}] [expr {$sx + 0.15}] $sy
        square via2 $sx $ty 0.4
        if {$net eq $tie} {square via1 $sx $tap_y 0.4}
        dict set reach_x $net [expr {max($sx, [expr {[dict exists $reach_x $net] ? [dict get $reach_x $net] : 0}])}]
    }
    foreach net $sd_nets {
        track $net [dict get $sd_y $net] [dict get $reach_x $net]
    }

    # gates up to their tracks
    set gate_y [dict create]
    set y [expr {$top + 1.5}]
    foreach net $gate_nets {
        dict set gate_y $net $y
        set y [expr {$y + $track_pitch}]
    }
    set reach_x [dict create]
    foreach gate $gates {
        lassign $gate gx gy net
        set ty [dict get $gate_y $net]
        rect m2 [expr {$gx - 0.15}] $gy [expr {$gx + 0.15}] [expr {$ty + 0.2}]
        square via2 $gx $ty 0.4
        dict set reach_x $net [expr {max($gx, [expr {[dict exists $reach_x $net] ? [dict get $reach_x $net] : 0}])}]
    }
    foreach net $gate_nets {
        track $net [dict get $gate_y $net] [dict get $reach_x $net]
    }
    set row_floor [expr {$y + 0.5}]
}

# ib mirrors, l = 4 um at 5 um fingers, with the diode in the middle of the tail
set dummy_n4 {sg13_lv_nmos 5 4 2 vss vss vss}
mosrow nmos [list \
    [list xdn1 {*}$dummy_n4] \
    {xm6p_a sg13_lv_nmos 5 4 20 outp vss ib} \
    {xm6n_a sg13_lv_nmos 5 4 20 outn vss ib} \
    [list xdn2 {*}$dummy_n4]]
mosrow nmos [list \
    [list xdn3 {*}$dummy_n4] \
    {xmtail_a sg13_lv_nmos 5 4 17 tail vss ib} \
    {xmbn sg13_lv_nmos 5 4 2 ib vss ib} \
    {xmct sg13_lv_nmos 5 4 4 ctail vss ib} \
    {xmnb sg13_lv_nmos 5 4 2 pb vss ib} \
    {xmtail_b sg13_lv_nmos 5 4 17 tail vss ib} \
    [list xdn4 {*}$dummy_n4]]
mosrow nmos [list \
    [list xdn5 {*}$dummy_n4] \
    {xm6n_b sg13_lv_nmos 5 4 20 outn vss ib} \
    {xm6p_b sg13_lv_nmos 5 4 20 outp vss ib} \
    [list xdn6 {*}$dummy_n4]]

# input pair in common centroid over two rows (p n n p, then n p p n), cascodes crossed likewise
set dummy_n1 {sg13_lv_nmos 10 1 1 vss vss vss}
mosrow nmos [list \
    [list xdn7 {*}$dummy_n1] \
    {xm1p_a sg13_lv_nmos 10 1 5 ap tail inp} \
    {xm1n_a sg13_lv_nmos 10 1 5 an tail inn} \
    {xm1n_b sg13_lv_nmos 10 1 5 an tail inn} \
    {xm1p_b sg13_lv_nmos 10 1 5 ap tail inp} \
    [list xdn8 {*}$dummy_n1] \
    {xm3p_a sg13_lv_nmos 10 0.5 5 o1p ap vc} \
    {xm3n_a sg13_lv_nmos 10 0.5 5 o1n an vc} \
    {xmc1 sg13_lv_nmos 10 1 2 cmc ctail sense} \
    {xmc2 sg13_lv_nmos 10 1 2 cmd ctail vcm} \
    {xmcd sg13_lv_nmos 4 0.5 1 vc vcs vc}]
mosrow nmos [list \
    [list xdn9 {*}$dummy_n1] \
    {xm1n_c sg13_lv_nmos 10 1 5 an tail inn} \
    {xm1p_c sg13_lv_nmos 10 1 5 ap tail inp} \
    {xm1p_d sg13_lv_nmos 10 1 5 ap tail inp} \
    {xm1n_d sg13_lv_nmos 10 1 5 an tail inn} \
    [list xdn10 {*}$dummy_n1] \
    {xm3n_b sg13_lv_nmos 10 0.5 5 o1n an vc} \
    {xm3p_b sg13_lv_nmos 10 0.5 5 o1p ap vc}]

# first-stage loads crossed over four rows with their bias diodes
set dummy_p6 {sg13_lv_pmos 10 6 1 vdd vdd vdd}
mosrow pmos [list \
    [list xdp1 {*}$dummy_p6] \
    {xm4p_a sg13_lv_pmos 10 6 9 o1p vdd pb} \
    {xm4n_a sg13_lv_pmos 10 6 9 o1n vdd pb} \
    {xmpb_a sg13_lv_pmos 10 6 3 pb vdd pb} \
    [list xdp2 {*}$dummy_p6]]
mosrow pmos [list \
    [list xdp3 {*}$dummy_p6] \
    {xm4n_b sg13_lv_pmos 10 6 9 o1n vdd pb} \
    {xm4p_b sg13_lv_pmos 10 6 9 o1p vdd pb} \
    {xmpc_a sg13_lv_pmos 7.5 6 2 vc vdd pb} \
    [list xdp4 {*}$dummy_p6]]
mosrow pmos [list \
    [list xdp5 {*}$dummy_p6] \
    {xm4p_c sg13_lv_pmos 10 6 9 o1p vdd pb} \
    {xm4n_c sg13_lv_pmos 10 6 9 o1n vdd pb} \
    {xmpb_b sg13_lv_pmos 10 6 3 pb vdd pb} \
    [list xdp6 {*}$dummy_p6]]
mosrow pmos [list \
    [list xdp7 {*}$dummy_p6] \
    {xm4n_d sg13_lv_pmos 10 6 9 o1n vdd pb} \
    {xm4p_d sg13_lv_pmos 10 6 9 o1p vdd pb} \
    {xmpc_b sg13_lv_pmos 7.5 6 2 vc vdd pb} \
    [list xdp8 {*}$dummy_p6]]

# second stage and common-mode loads
mosrow pmos [list \
    {xm5p sg13_lv_pmos 10 0.3 40 outp vdd o1p} \
    {xm5n sg13_lv_pmos 10 0.3 40 outn vdd o1n} \
    {xmcl1 sg13_lv_pmos 8 1 1 cmc vdd cmc} \
    {xmcl2 sg13_lv_pmos 8 1 1 cmd vdd cmd} \
    {xminj sg13_lv_pmos 4 1 8 tail vdd cmc}]
set rows_top $row_floor

# passives, stacked in one column left of the trunks so that each strap runs free to its trunk

set column_right -4.0
set column_y 0.0

# mim capacitor of nx by ny squares: one bottom plate, top plates joined on TopMetal1
proc mimcap {name side nx ny top_net bottom_net} {
    global column_right column_y
    set unit [expr {$side + 1.2}]
    set step [expr {$unit + 0.6}]
    set width [expr {$nx * $step - 0.6}]
    set height [expr {$ny * $step - 0.6}]
    set x0 [expr {$column_right - 6.0 - $width}]
    set y0 $column_y
    set plates {}
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set x [expr {$x0 + $i * $step}]
            set y [expr {$y0 + $j * $step}]
            box [q $x]um [q $y]um [q $x]um [q $y]um
            magic::gencell sg13g2::cap_cmim ${name}_$i$j w $side l $side
            lappend plates [list [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + $unit - 0.8}] [expr {$y + $unit - 0.8}]]
        }
    }
    rect m5 $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]

    # top plates joined across the gaps, outside the mim
    set bridge [expr {min(3.0, $side - 0.4)}]
    for {set j 0} {$j < $ny} {incr j} {
        set yc [expr {$y0 + $j * $step + $unit / 2.0}]
        rect m6 [expr {$x0 + 0.8}] [expr {$yc - $bridge / 2.0}] [expr {$x0 + $width + 3.0}] [expr {$yc + $bridge / 2.0}]
    }
    for {set i 0} {$i < $nx} {incr i} {
        set xc [expr {$x0 + $i * $step + $unit / 2.0}]
        rect m6 [expr {$xc - $bridge / 2.0}] [expr {$y0 + 0.8}] [expr {$xc + $bridge / 2.0}] [expr {$y0 + $height - 0.8}]
    }

    # top plate down to metal5 beside the bottom plate
    set yt [expr {$y0 + $unit / 2.0}]
    set xt [expr {$x0 + $width + 2.5}]
    rect m6 [expr {$xt - 1.0}] [expr {$yt - max(1.0, $bridge / 2.0)}] [expr {$xt + 1.0}] [expr {$yt + max(1.0, $bridge / 2.0)}]
    square via5 $xt $yt 0.8
    rect m5 [expr {$xt - 0.8}] [expr {$yt - 0.8}] [expr {$xt + 0.8}] [expr {$yt + 0.8}]
    strap $top_net $yt $xt

    # bottom plate straight out on metal5
    set yb [expr {$y0 + $height - $unit / 2.0}]
    if {$ny == 1} {set yb [expr {$y0 + $height - 1.0}]}
    strap $bottom_net $yb [expr {$x0 + $width}]

    set column_y [expr {$y0 + $height + 4.0}]
}

# rppd in series segments side by side, joined on metal1, ends brought up to metal5
proc resistor {name length segments first_net last_net step} {
    global column_right column_y
    set pitch 2.5
    set x0 [expr {$column_right - 6.0 - $segments * $pitch}]
    set heads {}
    for {set i 0} {$i < $segments} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        box [q $x]um [q [expr {$column_y + 5.0}]]um [q $x]um [q [expr {$column_y + 5.0}]]um
        magic::gencell sg13g2::rppd ${name}_$i w 1.0 l $length bar 0 guard 0
        lappend heads [list [label_at ${name}_$i/R1] [label_at ${name}_$i/R2]]
    }
    for {set i 0} {$i < $segments - 1} {incr i} {
        set end [expr {$i % 2 == 0 ? 1 : 0}]
        lassign [lindex $heads $i $end] xa ya
        lassign [lindex $heads [expr {$i + 1}] $end] xb yb
        rect m1 [expr {$xa - 0.3}] [expr {$ya - 0.145}] [expr {$xb + 0.3}] [expr {$yb + 0.145}]
    }
    lassign [lindex $heads 0 0] xa ya
    set y5 [stack $xa $ya $step]
    strap $first_net $y5 [expr {$xa - 0.3}]
    set last [expr {$segments - 1}]
    set end [expr {$last % 2 == 0 ? 1 : 0}]
    lassign [lindex $heads $last $end] xb yb
    set y5 [stack $xb $yb [expr {-$step}]]
    strap $last_net $y5 [expr {$xb - 0.3}]
    set column_y [expr {[lindex $heads 0 0 1] + 2 * $step + 5.0}]
}

mimcap xccp $miller_side 2 2 zp outp
mimcap xccn $miller_side 2 2 zn outn
mimcap xcsp 16.0 1 1 sense outp
mimcap xcsn 16.0 1 1 sense outn
set column_y [expr {$column_y + 4.0}]
resistor xrsp 43.22 9 outp sense 0.8
set column_y [expr {$column_y + 4.0}]
resistor xrsn 43.22 9 outn sense 0.8
resistor xrzp 1.28 1 o1p zp 0.8
resistor xrzn 1.28 1 o1n zn 0.8
resistor xrcd 20.0 2 vcs tail 0.8

# trunks with the ports labelled on them
set port_order {vdd vss ib vcm inp inn outp outn}
foreach net $trunk_order {
    if {![dict exists $trunk_span $net]} {continue}
    lassign [dict get $trunk_span $net] low high
    set x [dict get $trunk_x $net]
    rect m4 [expr {$x - $trunk_width / 2.0}] [expr {$low - 0.5}] [expr {$x + $trunk_width / 2.0}] [expr {$high + 0.5}]
    set index [lsearch $port_order $net]
    if {$index >= 0} {
        box [q [expr {$x - 0.3}]]um [q [expr {$high}]]um [q [expr {$x + 0.3}]]um [q [expr {$high + 0.4}]]um
        label $net c m4
        port make [expr {$index + 1}]
    }
}

select top cell
puts "ota1 bounding box [box values]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
