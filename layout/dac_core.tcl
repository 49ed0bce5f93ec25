# dac_core: rppd units in one row, every unit the same way up

# units from left to right, positions -39 to 39; D is a dummy tied to vss
# each tap resistor holds four pairs mirrored about the centre, and the positive rin
# mirrors the negative one with positions that sum to zero, so every centroid lies on
# the centre; the pairs are dealt so that the second moments agree within 1%
set order {
    D   D   T0P T0N T2P T1N T1P T2N INP T3P
    T3N INN T3N T3P T2N T1N T1P T2P INN T0N
    T0P T3P T3N T1P T2N T2P T1N INP T0N T0P
    T0N T0P T3N INP T1P T2N T3P T2P T1N D
    T1N T2P T3P T2N T1P INN T3N T0P T0N T0P
    T0N INN T1N T2P T2N T1P T3N T3P T0P T0N
    INP T2P T1P T1N T2N T3P T3N INP T3N T3P
    INN T2N T1P T1N T2P T0N T0P D   D
}
set ports {vss inp inn sp sn t0p t0n t1p t1n t2p t2n t3p t3n}

# unit of 3.2 kohm; the generator's outline follows from its width and length
set width 4.0
set length 49.11
set pitch [expr {$width + 1.0}]
set half_height [expr {$length / 2 + 0.61}]
set head_y [expr {$length / 2 + 0.43}]
set pad_y [expr {$length / 2 + 0.24}]
set ring_inner_y [expr {$half_height + 0.6}]
set ring_width 0.5
set track_start [expr {$ring_inner_y + $ring_width + 0.8}]
set track_pitch 0.6
set track_width 0.3

proc coord {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [coord $x1] [coord $y1] [coord $x2] [coord $y2]
    paint $layer
}

cellname rename (UNNAMED) dac_core

# units
set half [expr {([llength $order] - 1) / 2}]
set chains [dict create]
set dummies {}
set count [dict create]
for {set index 0} {$index < [llength $order]} {incr index} {
    set name [lindex $order $index]
    set x [expr {($index - $half) * $pitch}]
    dict incr count $name
    set left [expr {$x - $width / 2}]
    box [coord $left] [coord -$head_y] [coord $left] [coord -$head_y]
    magic::gencell sg13g2::rppd R$name[dict get $count $name] w $width l $length bar 0 guard 0
    if {$name eq "D"} {
        lappend dummies $x
    } else {
        dict lappend chains $name $x
    }
}
set ring_x [expr {$half * $pitch + $width / 2 + 0.2 + 0.6}]

# substrate ring on vss
set outer_x [expr {$ring_x + $ring_width}]
set outer_y [expr {$ring_inner_y + $ring_width}]
foreach sign {1 -1} {
    set y1 [expr {$sign * $ring_inner_y}]
    set y2 [expr {$sign * $outer_y}]
    rect psd -$outer_x $y1 $outer_x $y2
    rect psd [expr {$sign * $ring_x}] -$outer_y [expr {$sign * $outer_x}] $outer_y
}
foreach sign {1 -1} {
    set y1 [expr {$sign * ($ring_inner_y + 0.12)}]
    set y2 [expr {$sign * ($outer_y - 0.12)}]
    set x1 [expr {$sign * ($ring_x + 0.12)}]
    set x2 [expr {$sign * ($outer_x - 0.12)}]
    rect psc [expr {-$outer_x + 0.12}] $y1 [expr {$outer_x - 0.12}] $y2
    rect psc $x1 [expr {-$outer_y + 0.12}] $x2 [expr {$outer_y - 0.12}]
    rect m1 [expr {-$outer_x + 0.07}] [expr {$y1 - $sign * 0.05}] [expr {$outer_x - 0.07}] [expr {$y2 + $sign * 0.05}]
    rect m1 [expr {$x1 - $sign * 0.05}] [expr {-$outer_y + 0.07}] [expr {$x2 + $sign * 0.05}] [expr {$outer_y - 0.07}]
}

# dummies: both terminals to the ring
foreach x $dummies {
    rect m1 [expr {$x - 0.25}] [expr {$pad_y - 0.03}] [expr {$x + 0.25}] [expr {$ring_inner_y + 0.25}]
    rect m1 [expr {$x - 0.25}] [expr {-$ring_inner_y - 0.25}] [expr {$x + 0.25}] [expr {-$pad_y + 0.03}]
}

# series chains
# a chain runs from left to right and alternates between bottom and top links;
# the summing node always lands on the top side, so an even chain starts at its port
set nets [dict create top {} bottom {}]
proc attach {side net x} {
    global nets
    set table [dict get $nets $side]
    dict lappend table $net $x
    dict set nets $side $table
}
dict for {name xs} $chains {
    set port [string tolower $name]
    set summing s[string index $port end]
    set units [llength $xs]
    if {$units % 2} {
        set first $summing
        set last $port
    } else {
        set first $port
        set last $summing
    }
    attach top $first [lindex $xs 0]
    for {set i 0} {$i < $units - 1} {incr i} {
        set side [expr {$i % 2 ? "top" : "bottom"}]
        attach $side ${port}_$i [lindex $xs $i]
        attach $side ${port}_$i [lindex $xs [expr {$i + 1}]]
    }
    attach [expr {$units % 2 ? "bottom" : "top"}] $last [lindex $xs end]
}

# channels above and below the row
# links share tracks by left edge; ports run the full width on the outer tracks
set labels [dict create]
foreach {side sign} {top 1 bottom -1} {
    set table [dict get $nets $side]
    set links {}
    set full {}
    dict for {net xs} $table {
        if {$net in $ports} {
            lappend full $net
        } else {
            lappend links [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    set track_end {}
    set track_of [dict create]
    foreach link [lsort -real -index 1 $links] {
        lassign $link net left right
        set track 0
        while {$track < [llength $track_end] && [lindex $track_end $track] >= $left} {
            incr track
        }
        if {$track == [llength $track_end]} {
            lappend track_end $right
        } else {
            lset track_end $track $right
        }
        dict set track_of $net $track
    }
    set track [llength $track_end]
    foreach net [lsort $full] {
        dict set track_of $net $track
        incr track
    }
    puts "$side channel: [llength $links] links, [llength $full] ports, $track tracks"

    dict for {net track} $track_of {
        set y [expr {$sign * ($track_start + $track * $track_pitch)}]
        set xs [dict get $table $net]
        if {$net in $ports} {
            set x1 -$outer_x
            set x2 $outer_x
            dict set labels $net [list m3 $x1 [expr {$y - 0.15}] [expr {$x1 + 0.3}] [expr {$y + 0.15}]]
        } else {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        }
        rect m3 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
        foreach x $xs {
            if {$sign > 0} {
                rect m2 [expr {$x - 0.15}] [expr {$pad_y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            } else {
                rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {-$pad_y + 0.13}]
            }
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}
dict set labels vss [list m1 -$outer_x $ring_inner_y [expr {-$outer_x + 0.5}] $outer_y]

# ports
foreach port $ports {
    lassign [dict get $labels $port] layer x1 y1 x2 y2
    box [coord $x1] [coord $y1] [coord $x2] [coord $y2]
    label $port c $layer
    port make
}

file mkdir build/layout
gds write build/layout/dac_core.gds
quit -noprompt
