# lengths in um
set ring_width 0.6
set column_pitch 1.0
set track_pitch 1.0

# taps along a bus, as offsets from its labelled end; each column below them is free of the block's
# own metal3 from the bus to the block's edge, and the amplifier's vg tap stands clear of its MIM
# capacitor (capm.11)
set core_taps {vdd 35.63 vss 2.62 vg 26.83 vc 25.81 va 26.43 vb 31.83 vref 2.62 vnb 48.43 dis 0 dis_b 0}
set amp_taps {vdd 14.8 vss 26.9 vg 10.8 va 0 vb 0 vnb 0}

# channel tracks from the bottom; the digital nets lie under vss, away from the loop's nets
set tracks {en_b en dis_b dis vss vnb va vb vg vc vdd}
set power_width 1.0

source [file join [file dirname [info script]] draw.tcl]

# every block draws its generated devices under the same names, so duplicates are renamed on reading
gds unique yes
foreach block {bandgap_core bandgap_amp bandgap_startup vbe_buffer mode_drivers mode_decoder} {
    gds read ../$block.gds
}
start_cell bandgap_top

proc block {cell x y {turn ""}} {
    box 0um 0um 0um 0um
    getcell $cell
    identify $cell
    foreach step $turn {
        select cell $cell
        $step
        select clear
    }
    return [place_at $cell $x $y]
}

# a port's centre in the macro, from its label
proc port_at {cell net} {
    findlabel $cell/$net
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
}

# a metal3 column from a point on a metal4 bus to y
proc column {x y1 y2} {
    via3 $x $y1
    vwire metal3 $x $y1 $y2 0.3
}

# a metal4 stub along a bus row from its labelled end out to a column at x
proc stub {cell net x} {
    lassign [port_at $cell $net] px py
    hwire metal4 $py $px $x 0.5
    return $py
}

# row below the channel
lassign [block vbe_buffer 10.0 4.8 upsidedown] - - buffer_x2 row_top
set c0 [dict create vdd 3.0 en_b 4.0 vnb 5.0 en 6.0 vin 7.0 vss 8.0]
set c1 [dict create vmatch [expr {$buffer_x2 + 1.4}] pad [expr {$buffer_x2 + 2.6}]]

set amp_x [expr {$buffer_x2 + 4.7}]
lassign [block bandgap_amp $amp_x 0 upsidedown] - amp_y1 - amp_y2
lassign [place_at bandgap_amp $amp_x [expr {$row_top - ($amp_y2 - $amp_y1)}]] - - amp_x2 -

set c2 [dict create]
set x [expr {$amp_x2 + 2.0}]
foreach net {en_b en dis_b dis vss vdd vg vc} {
    dict set c2 $net $x
    set x [expr {$x + $column_pitch}]
}
set startup_x [expr {$x - $column_pitch + 2.0}]
lassign [block bandgap_startup $startup_x 0 upsidedown] - startup_y1 startup_x2 startup_y2
place_at bandgap_startup $startup_x [expr {$row_top - ($startup_y2 - $startup_y1)}]
set pocket_top [expr {$row_top - ($startup_y2 - $startup_y1) - 1.5}]

# pocket: drivers, then the decoder turned sideways so that its outputs face them
set macro_x2 [expr {$startup_x2 + 4.5}]
lassign [block mode_drivers [expr {$startup_x + 2.5}] 7.0] - - drivers_x2 -
# the decoder's outline starts at its met4 straps, 5.2 um above its die edge; this height puts its
# test_n pin above the drivers' test_n bus, so the two request straps never cross
block mode_decoder [expr {$drivers_x2 + 4.5}] 11.2 sideways

# channel
set y [expr {$row_top + 1.5}]
set track_y [dict create]
foreach net $tracks {
    if {$net in {vss vdd}} { set y [expr {$y + 0.25}] }
    dict set track_y $net $y
    set y [expr {$y + $track_pitch + ($net in {vss vdd} ? 0.25 : 0)}]
}

# vref between metal2 shields on vss, over a metal1 plate on vss
set vref_y [expr {$y + 1.5}]
set core_y [expr {$vref_y + 2.5}]
lassign [block bandgap_core 10.0 $core_y upsidedown] - - - core_y2

set span [dict create]
proc reach {net x} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

# core and amplifier straight into the channel
foreach {cell taps} [list bandgap_core $core_taps bandgap_amp $amp_taps] {
    dict for {net offset} $taps {
        lassign [port_at $cell $net] px py
        set x [expr {$px + $offset}]
        if {$net eq "vref"} {
            column $x $py $vref_y
            via2 $x $vref_y
            set vref_x $x
            continue
        }
        set ty [dict get $track_y $net]
        column $x $py $ty
        via3 $x $ty
        reach $net $x
    }
}

# buffer on both sides, the start-up and the drivers through columns beside them
dict for {port x} $c0 {
    set net [string map {vin va} $port]
    set py [stub vbe_buffer $port $x]
    set ty [dict get $track_y $net]
    column $x $py $ty
    via3 $x $ty
    reach $net $x
}
set x [dict get $c1 vmatch]
set py [stub vbe_buffer vmatch $x]
column $x $py [dict get $track_y vb]
via3 $x [dict get $track_y vb]
reach vb $x

set lowest [dict create]
foreach {cell nets} {bandgap_startup {vss vdd vg vc dis dis_b} mode_drivers {vss dis dis_b en en_b vdd}} {
    foreach net $nets {
        set x [dict get $c2 $net]
        set py [stub $cell $net $x]
        via3 $x $py
        if {![dict exists $lowest $net] || $py < [dict get $lowest $net]} { dict set lowest $net $py }
    }
}

# decoder supplies: its met4 straps run down past its edge to bars under the drivers
set bar_y [dict create vdd 4.5 vss 3.0]
foreach {net label} {vdd VDD vss VSS} {
    lassign [port_at mode_decoder $label] sx sy
    set by [dict get $bar_y $net]
    vwire metal4 $sx $sy $by 1.0
    hwire metal4 $by [dict get $c2 $net] $sx 1.0
    via3 [dict get $c2 $net] $by
    dict set lowest $net $by
}
dict for {net x} $c2 {
    set ty [dict get $track_y $net]
    vwire metal3 $x [dict get $lowest $net] $ty 0.3
    via3 $x $ty
    reach $net $x
}

# decoder requests into the drivers
set x [expr {$drivers_x2 + 1.0}]
foreach net {disable_request test_n} {
    set py [stub mode_drivers $net $x]
    lassign [port_at mode_decoder $net] dx dy
    via3 $x $py
    vwire metal3 $x $py $dy 0.3
    hwire metal3 $dy $x $dx 0.3
    set x [expr {$x + 1.5}]
}

# tracks; vdd and vss run out to the left edge as the supply pins
reach vdd 0
reach vss 0
foreach net $tracks {
    lassign [dict get $span $net] a b
    if {$net in {vss vdd}} {
        hwire metal4 [dict get $track_y $net] [expr {$a + $power_width / 2}] $b $power_width
    } else {
        hwire metal4 [dict get $track_y $net] $a $b 0.5
    }
}

# vref out to the left edge
hwire metal2 $vref_y 0.25 $vref_x 0.5
foreach side {-1 1} {
    set sy [expr {$vref_y + $side * 1.0}]
    hwire metal2 $sy 0.25 [expr {$vref_x + 1.0}] 0.5
    for {set sx 2.0} {$sx < $vref_x + 1.0} {set sx [expr {$sx + 10.0}]} { via1 $sx $sy }
}
rect metal1 1.0 [expr {$vref_y - 1.3}] [expr {$vref_x + 1.25}] [expr {$vref_y + 1.3}]

# the VBE pad out through the bottom edge, from both of the buffer's pad buses
set pad_x [dict get $c1 pad]
foreach port {fb pad} {
    set py [stub vbe_buffer $port $pad_x]
    via3 $pad_x $py
}
lassign [port_at vbe_buffer fb] - fb_y
vwire metal3 $pad_x 0.15 $fb_y 0.3

# mode pins out through the right edge, each with an antenna diode beside the edge
set diode {w 0.66 l 0.66 area 0.4356 peri 2.64}
foreach net {mode1 mode0} side {1 -1} {
    lassign [port_at mode_decoder $net] px py
    hwire metal3 $py $px [expr {$macro_x2 - 0.15}] 0.3
    set dx [expr {$macro_x2 - 5.0}]
    set dy [expr {$py + $side * 3.0}]
    lassign [device d_$net sky130_fd_pr__diode_pw2nd_05v5 $diode [expr {$dx - 1.0}] [expr {$dy - 1.0}]] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    via1 $cx $cy
    via2 $cx $cy
    vwire metal3 $cx $cy $py 0.3
    rect locali [expr {$cx + 0.7}] [expr {$cy - 0.15}] [expr {$macro_x2 - 1.7}] [expr {$cy + 0.15}]
}

# p-tap rings on vss: round the whole macro, and round the pocket
set macro_y2 [expr {$core_y2 + 3.1}]
ring p 1.0 1.0 [expr {$macro_x2 - 1.4}] [expr {$macro_y2 - 1.0}]
ring p $startup_x 1.0 [expr {$macro_x2 - 1.4}] $pocket_top
foreach {x y} [list 1.3 [dict get $track_y vss] [expr {$startup_x + 0.3}] [dict get $bar_y vss]] {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    square metal3 $x $y 0.5
}

# pins
set pins [list \
    vdd metal4 [list 0 [dict get $track_y vdd]] \
    vss metal4 [list 0 [dict get $track_y vss]] \
    vref metal2 [list 0 $vref_y] \
    vbe_pad metal3 [list $pad_x 0] \
    mode1 metal3 [list $macro_x2 [lindex [port_at mode_decoder mode1] 1]] \
    mode0 metal3 [list $macro_x2 [lindex [port_at mode_decoder mode0] 1]]]
set index 1
foreach {net layer at} $pins {
    lassign $at px py
    if {$px == 0} {
        box 0um [g [expr {$py - 0.15}]]um 0.3um [g [expr {$py + 0.15}]]um
    } elseif {$py == 0} {
        box [g [expr {$px - 0.15}]]um 0um [g [expr {$px + 0.15}]]um 0.3um
    } else {
        box [g [expr {$px - 0.3}]]um [g [expr {$py - 0.15}]]um [g $px]um [g [expr {$py + 0.15}]]um
    }
    label $net c $layer
    port make $index
    incr index
}

# FIXED_BBOX is read in lambda (10 nm), not in the 5 nm grid of the drawing procedures
property FIXED_BBOX "0 0 [expr {round($macro_x2 * 100)}] [expr {round($macro_y2 * 100)}]"
finish_cell bandgap_top
lef write -hide
quit -noprompt
