drc off
random seed 1
cellname rename (UNNAMED) mdac
load mdac
source [file join [file dirname [info script]] draw.tcl]

# QUIET NETS
# The passive CMFB sets the output common mode by charge balance on 200 fF refresh
# capacitors, and each fF from a clock line to a refresh top plate moved it by about 1.3 mV.
# These nets take the tracks next to the devices behind a VSS shield, and keep 4 um from
# other trunks.
set draw::quiet {CMO CMI BCM VCM xcmfb_rtp xcmfb_rbp xcmfb_rtn xcmfb_rbn}

set ports {INP INN GATEP GATEN OUTP OUTN FBP FBN CMO CMI PH1 PH1B PH1E PH2 PH2B
    DITHER_REFP_GATE_P DITHER_REFN_GATE_P DITHER_REFP_GATE_N DITHER_REFN_GATE_N DITHER_HOLD
    REFP REFN VCM VCMI BP BPC BNC BN BCM VDD VSS}
foreach side {P N} {
    foreach ref {REFP REFN} {
        for {set bit 0} {$bit < 8} {incr bit} {lappend ports ${ref}_GATE_$side$bit}
    }
}

# CAPACITOR ARRAY
# Rows from the top: P, N, N, P inside a ring of dummies. Each 150 fF unit has one square in
# an outer row and its twin point-mirrored in the other, and so have the feedback squares,
# so every capacitor of a side shares the array's centre.
set unit 7.02
proc array_row {side pattern} {
    set units [list [list cap dummy_l$side$pattern $::unit VSS VSS]]
    set lower [string tolower $side]
    set order(a) {0 1 2 3 f d x f 4 5 6 7}
    set order(b) {7 6 5 4 f x x f 3 2 1 0}
    set column 0
    foreach item $order($pattern) {
        set name c$lower$pattern$column
        switch $item {
            f {lappend units [list cap $name $::unit sum_$lower feedback_plate_$lower]}
            d {lappend units [list cap $name $::unit sum_$lower dither_plate_$lower]}
            x {lappend units [list cap $name $::unit VSS VSS]}
            default {lappend units [list cap $name $::unit sum_$lower plate_$lower$item]}
        }
        incr column
    }
    lappend units [list cap dummy_r$side$pattern $::unit VSS VSS]
    return $units
}

proc dummy_row {name} {
    set units {}
    for {set column 0} {$column < 14} {incr column} {lappend units [list cap $name$column $::unit VSS VSS]}
    return $units
}

# Every row above the bottom dummies gets the bottom channel of a row with a dither unit,
# so the active rows keep one pitch and both sides one centre.
set y 0
set y [row $y 1.0 [dummy_row dummy_bottom]]
set draw::least_tracks 11
set y [row $y 1.0 [array_row P b]]
set y [row $y 1.0 [array_row N b]]
set y [row $y 1.0 [array_row N a]]
set y [row $y 1.0 [array_row P a]]
set y [row $y 1.0 [dummy_row dummy_top]]
set draw::least_tracks 0

# OTA SIZES
# Total width and length (um) of each schematic device, then units and fingers a unit.
# Fingers keep the schematic's width per finger: the model's narrow-width terms set the
# ratio of the sinks gated by O1A and O1B to the second stage, and with other fingers the
# output common mode moved by 83 mV and the loop gain fell by 16 dB.
set ota(pair)     {125 0.25 5 2}     ;# m1, m2
set ota(tail)     {336 0.5 3 14}     ;# mt
set ota(source)   {104 0.5 13 1}     ;# ms1, ms2
set ota(pcascode) {78 0.3 13 1}      ;# mc1, mc2
set ota(ncascode) {120 1 5 6}        ;# mnc1, mnc2
set ota(sink)     {162 2 3 9}        ;# mn1, mn2
set ota(cmsink)   {8 0.2 1 4}        ;# mk1a to mk4d
set ota(stage2)   {24 0.2 1 12}      ;# mo1a to mo2b
set ota(load)     {100 0.5 4 10}     ;# ml1, ml2
set ota(zero)     {1 1.5}            ;# rz1, rz2 (w, l)
set ota(miller)   33                 ;# cc1, cc2 side

proc finger {key} {
    lassign $::ota($key) width length units fingers
    return [list [grid [expr {$width / double($units * $fingers)}]] $length $fingers]
}

# Units of a matched pair in the order a b b a a b b a ...
proc interleave {type key name nets} {
    set units {}
    set count [lindex $::ota($key) 2]
    for {set index 0} {$index < 2 * $count} {incr index} {
        set pick [expr {(($index + 1) / 2) % 2}]
        lappend units [list $type ${name}[lindex {a b} $pick][incr seen($pick)] {*}[finger $key] {*}[lindex $nets $pick]]
    }
    return $units
}

# OTA
# Matched pairs are interdigitated unit by unit (a for side 1, b for side 2). The
# top-plate switches and the input pair sit right above the array, so the summing
# nodes stay short.
set y [row $y 0.6 [list \
    [list nmos top_p 24 0.13 1 VCMI PH1E sum_p VSS] \
    [list nmos top_n 24 0.13 1 VCMI PH1E sum_n VSS]]]
set y [row $y 1.0 [interleave pmos pair m {{xota_fa sum_n xota_tail xota_tail} {xota_fb sum_p xota_tail xota_tail}}]]

set sinks [interleave nmos sink mn {{xota_fa BN VSS VSS} {xota_fb BN VSS VSS}}]
set y [row $y 0.6 $sinks]

set stack {}
foreach {name drain gate} {1 xota_fa O1A  2 xota_fa O1B  3 xota_fb O1A  4 xota_fb O1B} {
    set gate xota_[string tolower $gate]
    set nodes [list $drain xota_sk${name}a xota_sk${name}b xota_sk${name}c VSS]
    foreach level {a b c d} top [lrange $nodes 0 3] bottom [lrange $nodes 1 4] {
        lappend stack [list nmos mk$name$level {*}[finger cmsink] $top $gate $bottom VSS]
    }
}
lappend stack [list res rz1 {*}$ota(zero) xota_o1a xota_za VSS]
lappend stack [list res rz2 {*}$ota(zero) xota_o1b xota_zb VSS]
lappend stack [list nmos eq 10 0.5 2 xota_o1a PH1 xota_o1b VSS]
set y [row $y 0.6 $stack]

set cascodes [interleave nmos ncascode mnc {{xota_o1a BNC xota_fa VSS} {xota_o1b BNC xota_fb VSS}}]
lappend cascodes \
    [list nmos mo1a {*}[finger stage2] OUTP xota_o1a xota_so1 VSS] \
    [list nmos mo1b {*}[finger stage2] xota_so1 xota_o1a VSS VSS] \
    [list nmos mo2a {*}[finger stage2] OUTN xota_o1b xota_so2 VSS] \
    [list nmos mo2b {*}[finger stage2] xota_so2 xota_o1b VSS VSS]
set y [row $y 0.6 $cascodes]

set loads [interleave pmos pcascode mc {{xota_o1a BPC xota_sa VDD} {xota_o1b BPC xota_sb VDD}}]
lappend loads {*}[interleave pmos load ml {{OUTP CMI VDD VDD} {OUTN CMI VDD VDD}}]
set y [row $y 1.0 $loads]

set sources [interleave pmos source ms {{xota_sa BP VDD VDD} {xota_sb BP VDD VDD}}]
set tails {}
for {set index 0} {$index < [lindex $ota(tail) 2]} {incr index} {
    lappend tails [list pmos mt$index {*}[finger tail] xota_tail BP VDD VDD]
}
set half [expr {[llength $tails] / 2}]
set y [row $y 1.0 [concat [lrange $tails 0 $half-1] $sources [lrange $tails $half end]]]

# MILLER, SENSE AND DECOUPLING CAPACITORS
set y [row $y 2.0 [list \
    [list cap cc1 $ota(miller) xota_za OUTP] \
    [list cap cc2 $ota(miller) xota_zb OUTN] \
    [list cap csp 8.11 CMO OUTP] \
    [list cap csn 8.11 CMO OUTN] \
    [list cap crp 11.48 xcmfb_rtp xcmfb_rbp] \
    [list cap crn 11.48 xcmfb_rtn xcmfb_rbn] \
    [list cap decouple_vcm 15 VCM VSS]]]
set y [row $y 2.0 [list \
    [list cap decouple_refp1 25 REFP VSS] \
    [list cap decouple_refp2 25 REFP VSS] \
    [list cap decouple_refn1 25 REFN VSS] \
    [list cap decouple_refn2 25 REFN VSS] \
    [list cap decouple_vcmi 25 VCMI VSS]]]

# SWITCHES
# Single fingers of the schematic's width, as the switches are simulated.
set switches {}
foreach side {p n} {
    set upper [string toupper $side]
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend switches [list nmos sample_$side$bit 8 0.13 1 plate_$side$bit GATE$upper IN$upper VSS]
    }
}
lappend switches \
    [list nmos series_n_p 30 0.5 1 feedback_plate_p PH2 FBP VSS] \
    [list nmos series_n_n 30 0.5 1 feedback_plate_n PH2 FBN VSS] \
    [list nmos short_n 8 1 1 OUTP PH1 OUTN VSS]
set y [row $y 0.6 $switches]

set switches {}
foreach side {p n} {
    set upper [string toupper $side]
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend switches [list nmos refn_$side$bit 4 0.13 1 plate_$side$bit REFN_GATE_$upper$bit REFN VSS]
    }
    lappend switches \
        [list nmos dither_refn_$side 2 0.13 1 dither_plate_$side DITHER_REFN_GATE_$upper REFN VSS] \
        [list nmos dither_hold_$side 3 1 1 dither_plate_$side DITHER_HOLD VCM VSS] \
        [list nmos reset_$side 4 1 4 feedback_plate_$side PH1 VCM VSS]
}
foreach {name drain gate source} {
    s1pn xcmfb_rbp PH1 VCM  s2pn xcmfb_rtp PH1 BCM  s1nn xcmfb_rbn PH1 VCM  s2nn xcmfb_rtn PH1 BCM
    s3pn xcmfb_rbp PH2 OUTP  s4pn xcmfb_rtp PH2 CMO  s3nn xcmfb_rbn PH2 OUTN  s4nn xcmfb_rtn PH2 CMO
} {
    lappend switches [list nmos $name 1 0.5 1 $drain $gate $source VSS]
}
set y [row $y 0.6 $switches]

set switches {}
foreach side {p n} {
    set upper [string toupper $side]
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend switches [list pmos refp_$side$bit 8 0.13 1 plate_$side$bit REFP_GATE_$upper$bit REFP VDD]
    }
    lappend switches \
        [list pmos dither_refp_$side 4 0.13 1 dither_plate_$side DITHER_REFP_GATE_$upper REFP VDD] \
        [list pmos series_p_$side 10 0.13 1 feedback_plate_$side PH2B FB$upper VDD]
}
lappend switches [list pmos short_p 8 0.5 1 OUTP PH1B OUTN VDD]
foreach {name drain gate source} {
    s1pp xcmfb_rbp PH1B VCM  s2pp xcmfb_rtp PH1B BCM  s1np xcmfb_rbn PH1B VCM  s2np xcmfb_rtn PH1B BCM
    s3pp xcmfb_rbp PH2B OUTP  s4pp xcmfb_rtp PH2B CMO  s3np xcmfb_rbn PH2B OUTN  s4np xcmfb_rtn PH2B CMO
} {
    lappend switches [list pmos $name 2 0.5 1 $drain $gate $source VDD]
}
set y [row $y 1.0 $switches]

# TRUNKS, PORTS AND OUTPUT
set inner {sum_p sum_n}
foreach name {fa fb tail o1a o1b sa sb so1 so2 za zb} {lappend inner xota_$name}
lappend inner OUTP OUTN
trunks $ports {VSS VDD} $inner
select top cell
puts "MDAC_BBOX [box values]"
file mkdir build/layout
gds write build/layout/mdac.gds
quit -noprompt
