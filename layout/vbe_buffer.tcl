# device sizes: W L nf, as in cells/vbe_buffer.sch
set size {
    M1  {100 0.5 10}  M2  {3 4 3}      M3  {2 1 1}      M4  {12 12 1}
    M5  {1 1 1}       M6  {12 12 1}    M7  {4 1 1}      M8  {1 1 1}
    M9  {12 12 1}     M10 {1 16 1}     M11 {1 1 1}      M12 {4 1 1}
    M13 {1 8 1}       M14 {1 1 1}      M15 {120 1 30}   M16 {1 1 1}
    M17 {260 2 26}    M18 {260 2 26}   M19 {40 0.5 4}   M20 {40 0.5 4}
    M21 {240 12 20}   M22 {240 12 20}  M23 {40 4 8}     M24 {40 4 8}
    M25 {5 1 1}       M26 {5 1 1}      M27 {32 8 8}     M28 {32 8 8}
    M29 {1 1 1}       M30 {4 0.5 1}    M31 {8 0.5 1}    M32 {260 2 26}
    M33 {1 2 1}       M34 {0.42 16 1}  M35 {40 0.5 4}   M36 {0.42 16 1}
    M37 {0.42 1 1}    M38 {10 10 1}
}

# input rows: M17 on vin, M18 on fb and the vb dummy gate M32 on vmatch, 13 fingers of each in
# the lower row and the lower row mirrored above it, so that all three share one centroid
set pair_order [concat [lrepeat 6 M17 M18 M32 M32 M18 M17] M17 M18 M32]
set pair_gate {M17 vin M18 fb M32 vmatch}
set pair_nets {M17 {tail drain_a} M18 {tail drain_b} M32 {tail_ref tail_ref}}

# spacing
set finger_gap 0.5
set ring_width 0.6
set ring_margin 1.0
set row_gap 0.6
set well_gap 1.5
set bus_pitch 1.0

# buses from the bottom of the channel, vin and vmatch on one level leaving at opposite sides
set buses {vss vin tail tail_ref ref en vnb soft vbn vbnc vbpc vbp en_b gate_n sink_a sink_b sink out fb pad vdd}
set ports {vdd vss vin vmatch fb pad vnb en en_b}

source [file join [file dirname [info script]] draw.tcl]
start_cell vbe_buffer

set pin [dict create]

proc place {name model x y {sized ""}} {
    global pin
    set p [mos $name $model $x $y $sized]
    dict set pin $name $p
    return $p
}

proc pin {name key} {
    global pin
    return [dict get $pin $name $key]
}

proc gate_x {name} {
    return [expr {([pin $name gx1] + [pin $name gx2]) / 2}]
}

proc pin_mid {name} {
    return [expr {([pin $name y1] + [pin $name y2]) / 2}]
}

# a terminal run down on metal1 to a tap at y
proc strap_down {name side y} {
    vwire metal1 [pin $name $side] $y [pin $name y1] 0.23
}

# a diode: the gate contact joined to the drain on metal1
proc diode {name} {
    rect metal1 [expr {[pin $name gx2] - 0.2}] [expr {[pin $name y2] - 0.2}] \
        [expr {[pin $name d] + 0.115}] [expr {[pin $name g] + 0.115}]
}

# gates of several devices on one metal1 bar above the tallest
proc gate_bar {names {x1 ""} {x2 ""}} {
    set top 0
    foreach name $names { set top [expr {max($top, [pin $name top])}] }
    set bar_y [expr {$top + 0.5}]
    if {$x1 eq ""} { set x1 [gate_x [lindex $names 0]] }
    if {$x2 eq ""} { set x2 [gate_x [lindex $names end]] }
    hwire metal1 $bar_y $x1 $x2
    foreach name $names { vwire metal1 [gate_x $name] [pin $name g] $bar_y 0.23 }
    return $bar_y
}

# a row of devices from x at y; a number in the list adds that much space
proc row {x y devices} {
    global finger_gap
    foreach item $devices {
        if {[string is double $item]} {
            set x [expr {$x + $item}]
            continue
        }
        lassign $item name model sized
        set p [place $name $model $x $y $sized]
        set x [expr {[dict get $p right] + $finger_gap}]
    }
    return [expr {$x - $finger_gap}]
}

# the free metal3 column nearest x within lo to hi, 0.7 um from every other net's, so that a via3
# pad clears the via2 pad of a drop beside it
proc column {net x lo hi} {
    global drops risers
    set taken {}
    foreach d $drops { if {[lindex $d 0] ne $net} { lappend taken [lindex $d 1] } }
    foreach r $risers { if {[lindex $r 0] ne $net} { lappend taken [lindex $r 1] } }
    for {set k 0} {$k < 2000} {incr k} {
        foreach sign {1 -1} {
            set c [g [expr {$x + $sign * $k * 0.05}]]
            if {$c < $lo || $c > $hi} continue
            set free 1
            foreach t $taken {
                if {abs($c - $t) < 0.7} { set free 0; break }
            }
            if {$free} { return $c }
        }
    }
    error "$net: no free column near $x"
}

# a row of single fingers from x, bottom edge at y, in the order given; every net in tracks has a
# metal2 track across the row, top first, on which each finger's source and drain (nets) land;
# gates join on a metal1 bar above; dummies take the first finger's size and tie every terminal to
# the top track, at both ends when ends is set and wherever the order names one
proc bank {prefix model x y order nets tracks {ends 1}} {
    global finger_gap finger_count
    set dummy ${prefix}_dummy
    if {$ends} { set order [concat $dummy $order $dummy] }
    set sized [lindex [lsearch -all -inline -not -exact $order $dummy] 0]
    lassign [place_fingers $model $x $y $order [dict create $dummy $sized]] pins xi
    set first [lindex $pins 0 1]
    set y1 [dict get $first y1]
    set y2 [dict get $first y2]
    set n [llength $tracks]
    set pitch [expr {$n > 1 ? min(1.5, ($y2 - $y1 - 0.8) / ($n - 1)) : 1.5}]
    if {$pitch < 0.5} { error "$prefix: fingers too narrow for $n tracks" }
    set track_y [dict create]
    set i 0
    foreach net $tracks {
        dict set track_y $net [expr {$y2 - 0.4 - $i * $pitch}]
        incr i
    }
    set row_x1 [dict get $first s]
    set row_x2 [dict get [lindex $pins end 1] d]
    dict for {net ty} $track_y { hwire metal2 $ty $row_x1 $row_x2 }

    set top 0
    foreach item $pins { set top [expr {max($top, [dict get [lindex $item 1] top])}] }
    set bar_y [expr {$top + 0.5}]
    set gates {}
    foreach item $pins {
        lassign $item name p
        set gy [dict get $p g]
        set gx [expr {([dict get $p gx1] + [dict get $p gx2]) / 2}]
        if {$name eq $dummy} {
            set top_y [dict get $track_y [lindex $tracks 0]]
            via1 $gx $gy
            vwire metal2 $gx $gy $top_y
            foreach side {s d} { via1 [dict get $p $side] $top_y }
        } else {
            vwire metal1 $gx $gy $bar_y 0.23
            lappend gates $gx
            lassign [dict get $nets $name] source drain
            via1 [dict get $p s] [dict get $track_y $source]
            via1 [dict get $p d] [dict get $track_y $drain]
        }
    }
    set gates [lsort -real $gates]
    hwire metal1 $bar_y [lindex $gates 0] [lindex $gates end]
    return [dict create track_y $track_y bar_y $bar_y x1 $x x2 [expr {$xi - $finger_gap}] \
        track_x1 $row_x1 track_x2 $row_x2 y1 [dict get $first bottom] y2 [expr {$bar_y + 0.16}] \
        gate_x1 [lindex $gates 0] gate_x2 [lindex $gates end]]
}

proc track {row net} { return [dict get [dict get $row track_y] $net] }

# a drop from a row's track, or from its gate bar (net given as bar), in a free column near x
proc tap_row {row net x {via_net ""}} {
    if {$net eq "bar"} {
        set lo [expr {[dict get $row gate_x1] + 0.3}]
        set hi [expr {[dict get $row gate_x2] - 0.3}]
        set x [column $via_net $x $lo $hi]
        drop $via_net $x [dict get $row bar_y] metal1
    } else {
        set lo [expr {[dict get $row track_x1] + 0.3}]
        set hi [expr {[dict get $row track_x2] - 0.3}]
        set x [column $net $x $lo $hi]
        drop $net $x [track $row $net]
    }
    return $x
}

# a riser that also lands on metal1 at the points in m1_ys
proc riser_m1 {net x ys m1_ys} {
    foreach y $m1_ys { via1 $x $y }
    riser $net $x [concat $ys $m1_ys]
}

# the x range that every row's tracks share
proc span {rows} {
    set lo -1e9
    set hi 1e9
    foreach row $rows {
        set lo [expr {max($lo, [dict get $row track_x1] + 0.3)}]
        set hi [expr {min($hi, [dict get $row track_x2] - 0.3)}]
    }
    return [list $lo $hi]
}

# input row: dummies at the ends on vss, tracks vss, tail, drain_a, drain_b and tail_ref, and the
# three gate bars on metal2 above, nearest first
proc pair_row {x y order bars} {
    global finger_gap finger_count pair_gate pair_nets
    set fingers [concat pair_dummy $order pair_dummy]
    lassign [place_fingers nfet_01v8_lvt $x $y $fingers [dict create pair_dummy M17 M18 M17 M32 M17]] pins xi
    set first [lindex $pins 0 1]
    set row_x1 [dict get $first s]
    set row_x2 [dict get [lindex $pins end 1] d]
    set track_y [dict create]
    set i 0
    foreach net {vss tail drain_a drain_b tail_ref} {
        dict set track_y $net [expr {[dict get $first y2] - 0.4 - 1.5 * $i}]
        hwire metal2 [dict get $track_y $net] $row_x1 $row_x2
        incr i
    }
    set i 0
    foreach net $bars {
        dict set track_y $net [expr {[dict get $first top] + 0.45 + 0.6 * $i}]
        hwire metal2 [dict get $track_y $net] $row_x1 $row_x2
        incr i
    }
    set vss_y [dict get $track_y vss]
    foreach item $pins {
        lassign $item name p
        set gx [expr {([dict get $p gx1] + [dict get $p gx2]) / 2}]
        set gy [dict get $p g]
        if {$name eq "pair_dummy"} {
            via1 $gx $gy
            vwire metal2 $gx $gy $vss_y
            foreach side {s d} { via1 [dict get $p $side] $vss_y }
        } else {
            set bar_y [dict get $track_y [dict get $pair_gate $name]]
            vwire metal1 $gx $gy $bar_y 0.23
            via1 $gx $bar_y
            lassign [dict get $pair_nets $name] source drain
            via1 [dict get $p s] [dict get $track_y $source]
            via1 [dict get $p d] [dict get $track_y $drain]
        }
    }
    return [dict create track_y $track_y x1 $x x2 [expr {$xi - $finger_gap}] \
        track_x1 $row_x1 track_x2 $row_x2 y1 [dict get $first bottom] \
        y2 [expr {[dict get $first top] + 0.45 + 0.6 * ([llength $bars] - 1) + 0.16}]]
}

# the PMOS source rows set the block's width: 13 fingers, dummies included
set inner_w [expr {13 * [finger_width pfet_01v8_lvt M21] + 12 * $finger_gap}]
set x0 [expr {$ring_width + $ring_margin}]
set x1 [expr {$x0 + $inner_w}]
set block_x [expr {$x1 + $ring_margin + $ring_width}]
set centre [expr {$block_x / 2}]

# NMOS

# input rows, centred; the tail source on their left, the soft-start sink and its capacitor on
# their right
set pair_w [expr {([llength $pair_order] + 2) * ([finger_width nfet_01v8_lvt M17] + $finger_gap) - $finger_gap}]
set pair_x0 [g [expr {$centre - $pair_w / 2}]]
set y [expr {$ring_width + $ring_margin}]
set lower [pair_row $pair_x0 $y $pair_order {vin fb vmatch}]
set y [expr {[dict get $lower y2] + $row_gap}]
set upper [pair_row $pair_x0 $y [lreverse $pair_order] {vmatch fb vin}]
set strip_y [expr {[dict get $upper y2] + 0.5}]
foreach row [list $lower $upper] {
    drop tail_ref [expr {[dict get $row track_x2] - 0.6}] [track $row tail_ref]
}

# tail source: four rows left of the input rows, drains on a riser between them
set tail_w [expr {8 * [finger_width nfet_01v8 M15] + 7 * $finger_gap}]
set tail_riser_x [expr {$pair_x0 - 0.8}]
set tail_x0 [expr {$tail_riser_x - 0.8 - $tail_w}]
set tail_rows {}
set y [expr {$ring_width + $ring_margin}]
foreach n {8 8 7 7} {
    set row [bank tail nfet_01v8 $tail_x0 $y [lrepeat $n M15] {M15 {sink tail}} {tail sink} 0]
    lappend tail_rows $row
    hwire metal2 [track $row tail] [dict get $row track_x2] $tail_riser_x
    set y [expr {[dict get $row y2] + $row_gap}]
}
foreach row [list $lower $upper] {
    hwire metal2 [track $row tail] $tail_riser_x [dict get $row track_x1]
}

# soft-start sink and its capacitor right of the input rows, its vss track level with the lower
# input row's; the vss tracks of both input rows run out to the ring
set soft [bank soft nfet_01v8 [expr {[dict get $lower x2] + 1.6}] [expr {$ring_width + $ring_margin}] \
    {M35 M35 M35 M35 M38} {M35 {vss sink} M38 {vss vss}} {vss sink} 0]
if {abs([track $soft vss] - [track $lower vss]) > 0.001} { error "soft-start vss track off the input row's" }
set ring_right [expr {$block_x - $ring_width / 2}]
foreach row [list $lower $upper] {
    hwire metal2 [track $row vss] [dict get $row track_x2] $ring_right
    via1 $ring_right [track $row vss]
}

# row of bias, cascode and mirror devices above the tap strip

set y_a [expr {$strip_y + $ring_width + $ring_margin}]
set strap_y [expr {$strip_y + $ring_width / 2}]

# clamps that hold each bias net off, the bias copies and diodes
set bias_x1 [row $x0 $y_a {
    {M16 nfet_01v8} {M37 nfet_01v8} {M14 nfet_01v8} {M11 nfet_01v8} {M8 nfet_01v8} {M5 nfet_01v8}
    0.5 {M3 nfet_01v8} 0.5 {M7 nfet_01v8} {M12 nfet_01v8} 0.5 {M10 nfet_01v8} 0.5 {M33 nfet_01v8_lvt}
}]
set clamp_bar [gate_bar {M16 M37 M14 M11 M8 M5}]
foreach {name net} {M16 tail M37 soft M14 vbpc M11 vbnc M8 vbn M5 vbp} {
    drop $net [pin $name d] [pin_mid $name] metal1
}
drop tail_ref [pin M16 s] [pin_mid M16] metal1
foreach name {M37 M14 M11 M8 M5 M7 M12 M10} { strap_down $name s $strap_y }
drop ref [pin M3 s] [pin_mid M3] metal1
drop vbp [pin M3 d] [pin_mid M3] metal1
drop en [gate_x M3] [pin M3 g] metal1
diode M7
set vbn_bar [gate_bar {M7 M12}]
drop vbpc [pin M12 d] [pin_mid M12] metal1
diode M10
drop vbnc [pin M10 d] [pin_mid M10] metal1
drop tail_ref [pin M33 s] [pin_mid M33] metal1
drop vin [gate_x M33] [pin M33 g] metal1
drop vdd [pin M33 d] [pin_mid M33] metal1

# reference sink and the tail reference's sink, on vnb, above them
set y [expr {$vbn_bar + 0.16 + $row_gap}]
set x [row $x0 $y {{M2a nfet_01v8 M2} {M2b nfet_01v8 M2} {M2c nfet_01v8 M2} 0.5 {M34 nfet_01v8}}]
set bias_x1 [expr {max($bias_x1, $x)}]
set vnb_bar [gate_bar {M2a M2b M2c M34}]

# sources on a metal2 line out to the ring, the reference's drains on another above it
set vss_y [expr {$y + 0.33}]
set ref_y [expr {$y + 0.93}]
hwire metal2 $vss_y [expr {$ring_width / 2}] [pin M34 s]
via1 [expr {$ring_width / 2}] $vss_y
foreach name {M2a M2b M2c M34} { via1 [pin $name s] $vss_y }
hwire metal2 $ref_y [pin M2a d] [pin M2c d]
foreach name {M2a M2b M2c} { via1 [pin $name d] $ref_y }
drop tail_ref [pin M34 d] [pin_mid M34] metal1

# input cascodes
set x [expr {$bias_x1 + 1.5}]
set cascode_n [bank cascode_n nfet_01v8_lvt $x $y_a [interdigitate {M19 4 M20 4}] \
    {M19 {drain_a fold_a} M20 {drain_b fold_b}} {vss drain_a drain_b fold_a fold_b}]

# mirror cascodes; their tracks run on to the right to leave room for drops
set x [expr {[dict get $cascode_n x2] + 1.0}]
set mirror_cascode [bank mirror_cascode nfet_01v8 $x $y_a {M25 M26} \
    {M25 {sink_a gate_n} M26 {sink_b out}} {sink_a sink_b gate_n out} 0]
set x [expr {[dict get $mirror_cascode x2] + 4.0}]
dict for {net ty} [dict get $mirror_cascode track_y] {
    hwire metal2 $ty [dict get $mirror_cascode track_x2] [expr {$x - 0.8}]
}
hwire metal1 [dict get $mirror_cascode bar_y] [dict get $mirror_cascode gate_x2] [expr {$x - 0.8}]
dict set mirror_cascode track_x2 [expr {$x - 0.8}]
dict set mirror_cascode gate_x2 [expr {$x - 0.8}]

# low-voltage mirror: two rows, the second the complement of the first
set y $y_a
set mirror_rows {}
foreach order [list {M27 M28 M27 M28 M28 M27 M28 M27} {M28 M27 M28 M27 M27 M28 M27 M28}] {
    set row [bank mirror nfet_01v8 $x $y $order {M27 {vss sink_a} M28 {vss sink_b}} {vss sink_a sink_b}]
    lappend mirror_rows $row
    set y [expr {[dict get $row y2] + $row_gap}]
}

# output clamp and the pad switch's NMOS at the right edge, next to the pad bus's end
set x [expr {[dict get [lindex $mirror_rows 0] x2] + 1.0}]
set x [row $x $y_a {{M29 nfet_01v8} {M30 nfet_01v8_lvt}}]
strap_down M29 s $strap_y
drop out [pin M29 d] [pin_mid M29] metal1
drop en_b [gate_x M29] [pin M29 g] metal1
drop pad [pin M30 s] [pin_mid M30] metal1
drop out [pin M30 d] [pin_mid M30] metal1
set en_x [expr {[pin M30 d] + 0.8}]
drop en $en_x [gate_bar M30 [gate_x M30] $en_x] metal1
if {$en_x + 0.5 > $block_x - $ring_width} { error "pad switch too close to the ring" }

set n_top 0
foreach row [concat [list $cascode_n $mirror_cascode] $mirror_rows] { set n_top [expr {max($n_top, [dict get $row y2])}] }
set n_y1 [expr {$n_top + $ring_margin + $ring_width}]
ring p 0 0 $block_x $n_y1
tap p 0 $strip_y $block_x [expr {$strip_y + $ring_width}]

# PMOS well

set p_y0 [expr {$n_y1 + $well_gap}]
set y_p [expr {$p_y0 + $ring_width + $ring_margin}]

# header, output cascodes, the cascode bias diode, the soft-start source and the pad switch's PMOS
set header [bank header pfet_01v8 $x0 $y_p [lrepeat 10 M1] {M1 {vdd rail}} {vdd rail} 0]
set x [expr {[dict get $header x2] + 1.0}]
set cascode_p [bank cascode_p pfet_01v8_lvt $x $y_p [interdigitate {M23 8 M24 8}] \
    {M23 {fold_a gate_n} M24 {fold_b out}} {vdd fold_a fold_b gate_n out}]
foreach row [list $header $cascode_p] {
    set ty [track $row vdd]
    hwire metal2 $ty [expr {$ring_width / 2}] [dict get $row track_x1]
    via1 [expr {$ring_width / 2}] $ty
}
set x [expr {[dict get $cascode_p x2] + 1.5}]
row $x $y_p {{M36 pfet_01v8_lvt} 1.0 {M13 pfet_01v8_lvt}}
drop vbp [gate_x M36] [pin M36 g] metal1
drop soft [pin M36 d] [pin_mid M36] metal1
diode M13
drop vbpc [pin M13 d] [pin_mid M13] metal1
set x [expr {$block_x - $ring_width - $ring_margin - 3.0}]
place M31 pfet_01v8_lvt $x $y_p
drop pad [pin M31 s] [pin_mid M31] metal1
drop out [pin M31 d] [pin_mid M31] metal1
set en_b_x [expr {[pin M31 d] + 0.8}]
drop en_b $en_b_x [gate_bar M31 [gate_x M31] $en_b_x] metal1

set misc_y2 [expr {max([dict get $header y2], [dict get $cascode_p y2])}]

# sources: four rows of 11 fingers, M4, M6 and M9 in the middle of three of them and a dummy in the
# fourth, every other row mirrored
set y [expr {$misc_y2 + 0.5}]
set p_strips [list $y]
set y [expr {$y + $ring_width + $ring_margin}]
set source_rows {}
set k 0
foreach middle {M4 M6 M9 source3_dummy} {
    set order [interdigitate [list M21 5 M22 5 $middle 1]]
    if {$k % 2} { set order [lreverse $order] }
    set nets {M21 {rail fold_a} M22 {rail fold_b} M4 {rail vbp} M6 {rail vbn} M9 {rail vbnc}}
    set tracks {rail fold_a fold_b}
    if {[dict exists $nets $middle]} { lappend tracks [lindex [dict get $nets $middle] 1] }
    set row [bank source$k pfet_01v8_lvt $x0 $y $order $nets $tracks]
    lappend source_rows $row
    set y [expr {[dict get $row y2] + $row_gap}]
    if {$k == 1} {
        set y [expr {$y - $row_gap + 0.5}]
        lappend p_strips $y
        set y [expr {$y + $ring_width + $ring_margin}]
    }
    incr k
}
set p_y1 [expr {$y - $row_gap + 0.5 + $ring_width}]
rect nwell -0.2 [expr {$p_y0 - 0.2}] [expr {$block_x + 0.2}] [expr {$p_y1 + 0.2}]
ring n 0 $p_y0 $block_x $p_y1
foreach sy $p_strips { tap n 0 $sy $block_x [expr {$sy + $ring_width}] }

# risers and drops in free columns

# inputs: vin and vmatch mirrored about the centre, fb in the middle
set vin_x [column vin [expr {$centre - 10.0}] {*}[span [list $lower]]]
set vmatch_x [expr {2 * $centre - $vin_x}]
foreach {net x} [list vin $vin_x vmatch [column vmatch $vmatch_x $vmatch_x $vmatch_x] fb $centre] {
    set x [column $net $x {*}[span [list $lower]]]
    riser $net $x [list [track $lower $net] [track $upper $net]]
    drop $net $x [track $upper $net]
}

# drains up to the input cascodes, folds up through the output cascodes to the sources
foreach net {drain_a drain_b} {
    set x [column $net [dict get $cascode_n x1] {*}[span [list $lower $cascode_n]]]
    riser $net $x [list [track $lower $net] [track $upper $net] [track $cascode_n $net]]
}
foreach net {fold_a fold_b} {
    set rows [concat [list $cascode_n $cascode_p] $source_rows]
    set x [column $net [dict get $cascode_n x1] {*}[span $rows]]
    set ys {}
    foreach row $rows { lappend ys [track $row $net] }
    riser $net $x $ys
}
tap_row $cascode_n bar [dict get $cascode_n x1] vbnc
tap_row $cascode_n vss [dict get $cascode_n x1]

# tail: the riser left of the input rows, the tail source's bars and sinks on risers over it
set ys [list [track $lower tail] [track $upper tail]]
foreach row $tail_rows { lappend ys [track $row tail] }
riser tail $tail_riser_x $ys
drop tail $tail_riser_x [track $upper tail]
set bars {}
set sinks {}
foreach row $tail_rows {
    lappend bars [dict get $row bar_y]
    lappend sinks [track $row sink]
}
set lo [expr {[dict get [lindex $tail_rows end] gate_x1] + 0.3}]
set hi [expr {[dict get [lindex $tail_rows end] gate_x2] - 0.3}]
set x [column vbn [expr {$lo + 1.0}] $lo $hi]
riser_m1 vbn $x {} $bars
drop vbn $x [lindex $bars end]
set x [column sink [expr {$hi - 1.0}] {*}[span $tail_rows]]
riser sink $x $sinks
drop sink $x [lindex $sinks end]
tap_row $soft sink [dict get $soft x1]
tap_row $soft bar [dict get $soft gate_x2] soft

# row above the strip
drop en_b [column en_b [gate_x M5] [gate_x M16] [gate_x M5]] $clamp_bar metal1
drop vbn [column vbn [gate_x M7] [gate_x M7] [gate_x M12]] $vbn_bar metal1
drop vnb [column vnb [gate_x M34] [gate_x M2a] [gate_x M34]] $vnb_bar metal1
drop ref [column ref [pin M2b d] [pin M2a d] [pin M2c d]] $ref_y
foreach net {sink_a sink_b gate_n out} { tap_row $mirror_cascode $net [dict get $mirror_cascode x1] }
tap_row $mirror_cascode bar [dict get $mirror_cascode x1] vbnc
foreach row $mirror_rows {
    foreach net {vss sink_a sink_b} { tap_row $row $net [dict get $row x1] }
    tap_row $row bar [dict get $row gate_x1] gate_n
}

# PMOS rows
set x [column rail [dict get $header x1] {*}[span [concat [list $header] $source_rows]]]
set ys [list [track $header rail]]
foreach row $source_rows { lappend ys [track $row rail] }
riser rail $x $ys
foreach name {M36 M13} {
    set x [pin $name s]
    riser_m1 rail $x [list [track [lindex $source_rows 0] rail]] [list [pin_mid $name]]
}
tap_row $header bar [dict get $header gate_x2] en_b
tap_row $cascode_p bar [dict get $cascode_p gate_x2] vbpc
foreach net {gate_n out} { tap_row $cascode_p $net [dict get $cascode_p x2] }

set row0 [lindex $source_rows 0]
set x [column vbp [expr {[dict get $row0 gate_x1] + 2.0}] [expr {[dict get $row0 gate_x1] + 0.3}] [expr {[dict get $row0 gate_x2] - 0.3}]]
set bars {}
foreach row $source_rows { lappend bars [dict get $row bar_y] }
riser_m1 vbp $x [list [track $row0 vbp]] $bars
drop vbp $x [track $row0 vbp]
tap_row [lindex $source_rows 1] vbn [dict get $row0 x2]
tap_row [lindex $source_rows 2] vbnc [dict get $row0 x2]

# supply drops from the rings
foreach {net y} [list vss [expr {$n_y1 - $ring_width / 2}] vdd [expr {$p_y0 + $ring_width / 2}]] {
    foreach x [list 0.3 [expr {$block_x - 0.3}]] {
        drop $net [column $net $x 0.3 [expr {$block_x - 0.3}]] $y metal1
    }
}

# buses over the row above the strip
set bus_y [dict create]
set i 0
foreach net $buses {
    dict set bus_y $net [expr {$y_a + 0.4 + $i * $bus_pitch}]
    incr i
}
dict set bus_y vmatch [dict get $bus_y vin]

# a drop ending close to its bus gets a longer pad, for metal3's minimum area
foreach d $drops {
    lassign $d net x y
    set by [dict get $bus_y $net]
    if {abs($y - $by) < 0.35} {
        rect metal3 [expr {$x - 0.19}] [expr {min($y, $by) - 0.35}] [expr {$x + 0.19}] [expr {max($y, $by) + 0.35}]
    }
}

draw_buses $bus_y $ports

# port buses run on to the block's edge, vin and vmatch to opposite sides over equal lengths, fb
# beside pad
foreach net $ports {
    set a 1e9
    set b -1e9
    foreach d $drops {
        if {[lindex $d 0] eq $net} {
            set a [expr {min($a, [lindex $d 1])}]
            set b [expr {max($b, [lindex $d 1])}]
        }
    }
    set by [dict get $bus_y $net]
    if {$net in {vmatch fb pad}} {
        hwire metal4 $by $b [expr {$block_x - 0.25}] 0.5
    } else {
        hwire metal4 $by 0.25 $a 0.5
    }
}

puts "vbe_buffer layout: [llength $drops] drops"
finish_cell vbe_buffer
quit -noprompt
