# ROW AND CHANNEL DRAWING
# Devices sit in rows. Every terminal leaves its device on a vertical stub (Metal3 from
# transistors and resistors, Metal5 from capacitors) into the channel above or below the
# row, where each net has one horizontal Metal4 track. Nets that meet in more than one
# channel, and every port, are joined on vertical Metal5 trunks right of all rows.

namespace eval draw {
    variable tracks {}      ;# {net y xmin xmax}
    variable stubs {}       ;# {side net x y layer}
    variable pitch 0.8      ;# track pitch
    variable right 0        ;# right edge of all rows
    variable trunk_pitch 1.0
    variable least_tracks 0 ;# bottom channel height of a row, in tracks, at least
    variable quiet {}       ;# trunks kept apart from their neighbours
    variable quiet_space 4.0
}

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pad {layer x y halfwidth halfheight} {
    rect $layer [expr {$x - $halfwidth}] [expr {$y - $halfheight}] [expr {$x + $halfwidth}] [expr {$y + $halfheight}]
}

# One cut between Metal(n) and Metal(n+1), with 0.05 um of both metals around it
proc via {level x y} {
    pad metal$level $x $y 0.15 0.15
    pad metal[expr {$level + 1}] $x $y 0.15 0.15
    pad via$level $x $y 0.1 0.1
}

# TopVia1 from Metal5 up to TopMetal1
proc topvia {x y} {
    pad metal5 $x $y 0.5 0.5
    pad metal6 $x $y 0.85 0.85
    pad via5 $x $y 0.31 0.31
}

# DEVICE OUTLINES
proc mos_size {type width length fingers} {
    set pitch [expr {$length + 0.38}]
    set halfx [expr {$fingers / 2.0 * $pitch + 0.59}]
    set halfy [expr {$width / 2.0 + 0.67}]
    if {$type eq "pmos"} {
        set halfx [expr {$halfx + 0.38}]
        set halfy [expr {$halfy + 0.38}]
    }
    return [list $halfx $halfy $halfy]
}

proc cap_size {side} {
    set half [expr {$side / 2.0 + 0.6}]
    return [list $half [expr {$half + 1.85}] $half]
}

proc res_size {width length} {
    return [list [expr {$width / 2.0 + 0.64}] [expr {$length / 2.0 + 1.07}] [expr {$length / 2.0 + 1.07}]]
}

proc unit_size {unit} {
    lassign $unit kind name
    switch $kind {
        nmos - pmos {
            lassign $unit kind name width length fingers
            return [mos_size $kind $width $length $fingers]
        }
        cap {return [cap_size [lindex $unit 2]]}
        res {return [res_size [lindex $unit 2] [lindex $unit 3]]}
    }
}

# DEVICES
# gencell puts the lower left corner of a device's fixed outline on the box.
proc place {x y halfx halfy} {
    set x1 [grid [expr {$x - $halfx}]]
    set y1 [grid [expr {$y - $halfy}]]
    box values ${x1}um ${y1}um ${x1}um ${y1}um
}

# A transistor's drains (even strips) and gate leave upwards, its sources (odd strips)
# and guard ring downwards. Its gate is reached over the first source strip, where no
# drain stub passes. Gates are contacted at both ends, as the generator expects; with
# one end open its implants break pSD.i and pSD.j. The strip vias stop short of the
# strip ends, because from 0.42 um of length the generator runs them to within 0.15 um
# of the joined gate bar (M2.b). On 1 um fingers the strips are then padded to the
# Metal2 minimum area.
proc mos {type name width length fingers x y drain gate source bulk} {
    set pitch [expr {$length + 0.38}]
    set ring [expr {$fingers / 2.0 * $pitch + 0.51}]
    place $x $y $ring [expr {$width / 2.0 + 0.59}]
    magic::gencell sg13g2::sg13_lv_$type $name w $width l $length nf $fingers \
        guard 1 topc 1 botc 1 conn_gates 1 viasrc 70 viadrn 70 doports 0
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set xs [expr {$x + ($strip - $fingers / 2.0) * $pitch}]
        pad metal2 $xs $y 0.12 0.31
        pad via2 $xs $y 0.1 0.1
        pad metal3 $xs $y 0.14 0.15
        if {$strip % 2 == 0} {
            lappend draw::stubs [list top $drain $xs $y metal3]
        } else {
            lappend draw::stubs [list bottom $source $xs $y metal3]
        }
    }

    set xg [expr {$x + (1 - $fingers / 2.0) * $pitch}]
    set yg [expr {$y + $width / 2.0 + 0.22}]
    if {$fingers == 1} {
        # A single finger's gate pads are too small for M2.d alone.
        rect metal2 $x [expr {$yg - 0.1}] $xg [expr {$yg + 0.1}]
        pad metal2 $x [expr {$y - $width / 2.0 - 0.22}] 0.4 0.1
    }
    pad metal2 $xg $yg 0.45 0.1
    pad via2 $xg $yg 0.1 0.1
    pad metal3 $xg $yg 0.14 0.15
    lappend draw::stubs [list top $gate $xg $yg metal3]

    tap [expr {$x - $ring}] $y $bulk
}

# Guard ring to Metal3; the Metal2 pad is tall enough for the minimum area.
proc tap {x y net} {
    pad metal1 $x $y 0.15 0.15
    pad via1 $x $y 0.1 0.1
    pad metal2 $x $y 0.15 0.25
    pad via2 $x $y 0.1 0.1
    pad metal3 $x $y 0.14 0.15
    lappend draw::stubs [list bottom $net $x $y metal3]
}

# A MIM unit: top plate up through TopMetal1 and TopVia1, bottom plate straight down
proc cap {name side x y top bottom} {
    place $x $y [expr {$side / 2.0 + 0.6}] [expr {$side / 2.0 + 0.6}]
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 40 lmax 40 doports 0
    set plate [expr {$side / 2.0 + 0.6}]
    set yv [expr {$y + $plate + 1.0}]
    rect metal6 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$yv + 0.85}]
    topvia $x $yv
    lappend draw::stubs [list top $top $x $yv metal5]
    rect metal5 [expr {$x - 0.25}] [expr {$y - $plate}] [expr {$x + 0.25}] [expr {$y - $plate + 0.5}]
    lappend draw::stubs [list bottom $bottom $x [expr {$y - $plate + 0.25}] metal5]
}

proc res {name width length x y top bottom bulk} {
    place $x $y [expr {$width / 2.0 + 0.56}] [expr {$length / 2.0 + 0.99}]
    magic::gencell sg13g2::rppd $name w $width l $length bar 0 doports 0
    set yt [expr {$y + $length / 2.0 + 0.24}]
    set ybot [expr {$y - $length / 2.0 - 0.24}]
    foreach {net yp side} [list $top $yt top $bottom $ybot bottom] {
        pad via2 $x $yp 0.1 0.1
        pad metal3 $x $yp 0.14 0.15
        lappend draw::stubs [list $side $net $x $yp metal3]
    }
    tap [expr {$x + 0.9}] [expr {$y - $length / 2.0 - 0.99}] $bulk
}

# ROWS
# units: {nmos|pmos name width length fingers drain gate source bulk}, {cap name side top
# bottom}, {res name width length top bottom bulk}. The row's bottom channel is drawn
# first, from y upwards; the return value is the top of its upper channel.
proc row {y gap units} {
    set up 0
    set down 0
    foreach unit $units {
        lassign [unit_size $unit] halfx above below
        set up [expr {max($up, $above)}]
        set down [expr {max($down, $below)}]
    }

    set x 0
    set placed {}
    foreach unit $units {
        lassign [unit_size $unit] halfx
        lappend placed [list [expr {$x + $halfx}] $unit]
        set x [expr {$x + 2 * $halfx + $gap}]
    }
    set draw::right [expr {max($draw::right, $x)}]

    # The bottom channel's height comes from its nets, before anything is drawn.
    set bottom_nets [channel_nets bottom [row_stubs $placed]]
    set tracks [expr {max([llength $bottom_nets], $draw::least_tracks)}]
    set ycentre [expr {$y + 1.0 + $tracks * $draw::pitch + $down}]
    set draw::stubs {}
    foreach item $placed {
        lassign $item xu unit
        lassign $unit kind name
        switch $kind {
            nmos - pmos {mos $kind $name {*}[lrange $unit 2 4] $xu $ycentre {*}[lrange $unit 5 8]}
            cap {cap $name [lindex $unit 2] $xu $ycentre {*}[lrange $unit 3 4]}
            res {res $name {*}[lrange $unit 2 3] $xu $ycentre {*}[lrange $unit 4 6]}
        }
    }
    channel bottom [expr {$ycentre - $down}]
    return [channel top [expr {$ycentre + $up}]]
}

# The stubs that a row would make, without drawing it
proc row_stubs {placed} {
    set stubs {}
    foreach item $placed {
        lassign $item xu unit
        lassign $unit kind name
        switch $kind {
            nmos - pmos {lappend stubs [list top [lindex $unit 5]] [list top [lindex $unit 6]] [list bottom [lindex $unit 7]] [list bottom [lindex $unit 8]]}
            cap {lappend stubs [list top [lindex $unit 3]] [list bottom [lindex $unit 4]]}
            res {lappend stubs [list top [lindex $unit 4]] [list bottom [lindex $unit 5]] [list bottom [lindex $unit 6]]}
        }
    }
    return $stubs
}

# Summing nodes take the track next to the devices, with VSS beside them as a shield.
# Quiet nets come next, then a VSS shield between two empty tracks, then the rest. With
# the quiet tracks near the devices, a CMFB switch's drain stub no longer runs beside
# its own gate stub up to the far side of the channel.
proc channel_nets {side stubs} {
    set nets {}
    foreach stub $stubs {
        if {[lindex $stub 0] eq $side && [lindex $stub 1] ni $nets} {lappend nets [lindex $stub 1]}
    }
    set first {}
    foreach net {sum_p sum_n VSS} {
        if {$net in $nets} {lappend first $net}
    }
    set rest {}
    set quiet {}
    foreach net $nets {
        if {$net in $first} continue
        if {$net in $draw::quiet} {lappend quiet $net} else {lappend rest $net}
    }
    if {[llength $quiet] && [llength $rest]} {lappend quiet - =VSS -}
    return [concat $first $quiet $rest]
}

proc channel {side edge} {
    set nets [channel_nets $side $draw::stubs]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set index 0
    set quiet_xs {}
    foreach net $nets {
        set yt [expr {$edge + $sign * (1.0 + $index * $draw::pitch)}]
        if {$net eq "-"} {
            incr index
            continue
        }
        # The shield spans the quiet tracks and runs on to the last quiet trunk.
        if {$net eq "=VSS"} {
            lappend draw::tracks [list VSS $yt [tcl::mathfunc::min {*}$quiet_xs] [tcl::mathfunc::max {*}$quiet_xs] shield]
            incr index
            continue
        }
        set xs {}
        foreach stub $draw::stubs {
            lassign $stub stub_side stub_net xs_stub ys layer
            if {$stub_side ne $side || $stub_net ne $net} continue
            lappend xs $xs_stub
            set half [expr {$layer eq "metal3" ? 0.14 : 0.25}]
            set level [expr {$layer eq "metal3" ? 3 : 4}]
            rect $layer [expr {$xs_stub - $half}] [expr {min($ys, $yt - 0.15)}] [expr {$xs_stub + $half}] [expr {max($ys, $yt + 0.15)}]
            via $level $xs_stub $yt
        }
        lappend draw::tracks [list $net $yt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        if {$net in $draw::quiet} {lappend quiet_xs {*}$xs}
        incr index
    }
    return [expr {$edge + $sign * (1.4 + [llength $nets] * $draw::pitch)}]
}

# TRUNKS AND PORTS
# Trunks of the nets in left sit left of the rows, nearest first; all others right of
# the rows, in the order of first, then as met.
proc trunks {ports first left} {
    set count [dict create]
    foreach track $draw::tracks {dict incr count [lindex $track 0]}
    set nets [concat $left $first]
    foreach track $draw::tracks {
        set net [lindex $track 0]
        if {$net in $nets} continue
        if {[dict get $count $net] > 1 || $net in $ports} {lappend nets $net}
    }

    set xtrunk [dict create]
    set x -3.0
    foreach net $left {
        dict set xtrunk $net $x
        set x [expr {$x - $draw::trunk_pitch}]
    }
    set x [expr {$draw::right + 3.0}]
    foreach net [lrange $nets [llength $left] end] {
        if {$net in $draw::quiet} {set x [expr {$x + $draw::quiet_space}]}
        dict set xtrunk $net $x
        set x [expr {$x + $draw::trunk_pitch}]
        if {$net in $draw::quiet} {set x [expr {$x + $draw::quiet_space}]}
    }

    set quiet_end 0
    dict for {net xt} $xtrunk {
        if {$net in $draw::quiet} {set quiet_end [expr {max($quiet_end, $xt)}]}
    }
    foreach track $draw::tracks {
        lassign $track net yt xmin xmax kind
        if {$kind eq "shield"} {set xmax [expr {$quiet_end + 1.0}]}
        if {[dict exists $xtrunk $net]} {
            set xt [dict get $xtrunk $net]
            set xmin [expr {min($xmin, $xt)}]
            set xmax [expr {max($xmax, $xt)}]
            via 4 $xt $yt
        }
        rect metal4 [expr {$xmin - 0.3}] [expr {$yt - 0.15}] [expr {$xmax + 0.3}] [expr {$yt + 0.15}]
    }

    foreach net $nets {
        set ys {}
        foreach track $draw::tracks {
            if {[lindex $track 0] eq $net} {lappend ys [lindex $track 1]}
        }
        set xt [dict get $xtrunk $net]
        set ytop [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        rect metal5 [expr {$xt - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$xt + 0.25}] $ytop
        name_net $net $xt [expr {$ytop - 0.2}] metal5 [expr {$net in $ports}]
    }

    # Nets met in one channel only are labelled on their track, so that every net of
    # the extracted netlist keeps its name.
    foreach track $draw::tracks {
        lassign $track net yt xmin
        if {![dict exists $xtrunk $net]} {name_net $net $xmin $yt metal4 [expr {$net in $ports}]}
    }
    return [expr {$x + 2.0}]
}

proc name_net {net x y layer port} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}
