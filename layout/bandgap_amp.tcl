# device sizes: W L nf, as in cells/bandgap_amp.sch
set size {
    Mina   {160 6.5 16}  Minb   {160 6.5 16}
    Mload1 {10 20 1}     Mload2 {10 20 1}
    Mout1  {10 20 1}     Mout2  {10 20 1}
}

# input pair rows from the bottom: an ABBA row and its complement, mirrored about the tap strip;
# the gate bar nearer the fingers is va in the outer rows and vb in the inner ones, so that each
# input's far bar faces the next row once and a tap once
set abba {Mina Minb Minb Mina Mina Minb Minb Mina}
set baab {Minb Mina Mina Minb Minb Mina Mina Minb}
set pair_rows [list \
    [list pair0 $abba {vss tail vg nd} va] \
    [list pair1 $baab {vss tail nd vg} vb] \
    [list pair2 $baab {vss tail vg nd} vb] \
    [list pair3 $abba {vss tail nd vg} va]]
set pair_nets {Mina {tail vg} Minb {tail nd}}

# compensation: MIM units of w by l um, nx by ny of them
set compensation {w 30 l 30 nx 2 ny 1}

# spacing
set finger_gap 0.5
set ring_width 0.6
set ring_margin 1.5
set row_gap 0.6
set well_gap 3.0
set lane_pitch 0.8

# buses from the bottom edge; va and vb share the lowest level at opposite ends, so that both cross
# the same buses on their way in
set bus_y [dict create vdd 3.4 vss 2.4 vb 0.4 va 0.4 vg 4.4 vnb 1.4]
set ports {vdd vss vb va vg vnb}

source [file join [file dirname [info script]] draw.tcl]
start_cell bandgap_amp

# risers outside the pair's ring, mirrored left and right
set pair_x0 [expr {3 * $lane_pitch + 0.4}]
set lane [dict create \
    va [expr {$pair_x0 - 3 * $lane_pitch}] vg [expr {$pair_x0 - 2 * $lane_pitch}] \
    tail_left [expr {$pair_x0 - $lane_pitch}]]
set riser_y [dict create va {} vb {} vg {} nd {} tail_left {} tail_right {}]

# input pair

# a row of pair fingers with a dummy at either end; dummies are tied to vss on the top track and
# to the ring beside them, and both gate bars run between the va and vb risers
proc pair_row {x y order tracks inner} {
    global size finger_gap finger_count pair_nets lane riser_y ring_x
    set fingers [concat pair_dummy $order pair_dummy]
    lassign [place_fingers nfet_01v8 $x $y $fingers [dict create pair_dummy Mina Mina Mina Minb Mina]] pins xi
    set first [lindex $pins 0 1]
    set last [lindex $pins end 1]
    set track_y [dict create]
    set i 0
    foreach net $tracks {
        dict set track_y $net [expr {[dict get $first y2] - 0.4 - 1.5 * $i}]
        incr i
    }
    set row_x1 [dict get $first s]
    set row_x2 [dict get $last d]
    hwire metal2 [dict get $track_y tail] [dict get $lane tail_left] [dict get $lane tail_right]
    hwire metal2 [dict get $track_y vg] [dict get $lane vg] $row_x2
    hwire metal2 [dict get $track_y nd] $row_x1 [dict get $lane nd]
    foreach net {tail_left tail_right} { dict lappend riser_y $net [dict get $track_y tail] }
    foreach net {vg nd} { dict lappend riser_y $net [dict get $track_y $net] }

    set outer [expr {$inner eq "va" ? "vb" : "va"}]
    set bar_y [dict create $inner [expr {[dict get $first top] + 0.45}] $outer [expr {[dict get $first top] + 1.05}]]
    dict for {net by} $bar_y {
        hwire metal2 $by [dict get $lane va] [dict get $lane vb]
        dict lappend riser_y $net $by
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
            set gate [expr {$name eq "Mina" ? "va" : "vb"}]
            vwire metal1 $gx $gy [dict get $bar_y $gate] 0.23
            via1 $gx [dict get $bar_y $gate]
            lassign [dict get $pair_nets $name] source drain
            via1 [dict get $p s] [dict get $track_y $source]
            via1 [dict get $p d] [dict get $track_y $drain]
        }
    }
    lassign $ring_x left right
    hwire metal2 $vss_y $left [dict get $first d]
    hwire metal2 $vss_y [dict get $last s] $right
    via1 $left $vss_y
    via1 $right $vss_y
    return [dict create right [dict get $last right] top [expr {[dict get $first top] + 1.21}]]
}

# the row's width fixes the ring and the right-hand lanes before any row is drawn; the ring is
# widened to the load's ring, which sits above it, so that the lanes pass beside both
set row_w [expr {10 * [finger_width nfet_01v8 Mina] + 9 * $finger_gap}]
set load_w [expr {4 * [finger_width pfet_01v8_lvt Mload1] + 3 * $finger_gap}]
set inner_w [expr {max($row_w, $load_w + 2 * ($ring_margin + $ring_width))}]
set fx0 [expr {$pair_x0 + $ring_width + $ring_margin + ($inner_w - $row_w) / 2}]
set pair_x1 [expr {$pair_x0 + $inner_w + 2 * ($ring_margin + $ring_width)}]
set centre [expr {($pair_x0 + $pair_x1) / 2}]
dict set lane tail_right [expr {$pair_x1 + $lane_pitch}]
dict set lane nd [expr {$pair_x1 + 2 * $lane_pitch}]
dict set lane vb [expr {$pair_x1 + 3 * $lane_pitch}]
set ring_x [list [expr {$pair_x0 + $ring_width / 2}] [expr {$pair_x1 - $ring_width / 2}]]

set pair_y0 5.6
set y [expr {$pair_y0 + $ring_width + $ring_margin}]
foreach item [lrange $pair_rows 0 1] {
    lassign $item prefix order tracks inner
    set row [pair_row $fx0 $y $order $tracks $inner]
    set y [expr {[dict get $row top] + $row_gap}]
}

# tail devices as one two-finger device at the left end of the tap strip's row: sources out to the
# strip and the ring, gates on a bar below, the shared drain on a strap to the left tail riser
# Magic's LU.2 reaches a little under 15 um from a tap contact, so the strip sits beside the tail
# rather than above it, to keep row 2 within reach.
set tail_strap_y [expr {$y - $row_gap + 0.45}]
set tail_bar_y [expr {$tail_strap_y + 0.5}]
lassign [device Mtail sky130_fd_pr__nfet_01v8 {w 1 l 4 nf 2 guard 0 topc 0 botc 1 full_metal 1} \
    $fx0 [expr {$tail_bar_y + 0.45}]] tx1 ty1 tx2 ty2
set strip_y [expr {$ty1 + 0.6}]
set strip_x [expr {$tx2 + 0.8}]
set drain_x [expr {($tx1 + $tx2) / 2}]
via1 $drain_x [expr {$ty1 + 0.94}]
vwire metal2 $drain_x [expr {$ty1 + 0.94}] $tail_strap_y
hwire metal2 $tail_strap_y [dict get $lane tail_left] $drain_x
dict lappend riser_y tail_left $tail_strap_y
rect metal1 [expr {$pair_x0 + $ring_width / 2}] $strip_y [expr {$tx1 + 0.26}] [expr {$strip_y + $ring_width}]
rect metal1 [expr {$tx2 - 0.26}] $strip_y $strip_x [expr {$strip_y + $ring_width}]
set vnb_x [expr {$pair_x0 + $ring_width + 0.7}]
hwire metal1 $tail_bar_y $vnb_x [expr {$tx1 + 6.58}]
foreach gate [list [expr {$tx1 + 2.29}] [expr {$tx1 + 6.58}]] {
    vwire metal1 $gate [expr {$ty1 + 0.165}] $tail_bar_y 0.23
}
drop vnb $vnb_x $tail_bar_y metal1

tap p $strip_x $strip_y $pair_x1 [expr {$strip_y + $ring_width}]
set y [expr {max($ty2, $strip_y + $ring_width) + $row_gap}]
foreach item [lrange $pair_rows 2 3] {
    lassign $item prefix order tracks inner
    set row [pair_row $fx0 $y $order $tracks $inner]
    set y [expr {[dict get $row top] + $row_gap}]
}
set pair_y1 [expr {$y - $row_gap + $ring_margin + $ring_width}]
ring p $pair_x0 $pair_y0 $pair_x1 $pair_y1
foreach x $ring_x { drop vss $x [expr {$pair_y0 + 0.3}] metal1 }

# stacked load: upper devices from vdd in the top row, lower devices in the row below, each row
# crossed against the other so that either stack has one device on each diagonal
set load_x0 [expr {$centre - $load_w / 2 - $ring_margin - $ring_width}]
set load_x1 [expr {$centre + $load_w / 2 + $ring_margin + $ring_width}]
set load_y0 [expr {$pair_y1 + $well_gap}]
set px0 [expr {$load_x0 + $ring_width + $ring_margin}]
set y [expr {$load_y0 + $ring_width + $ring_margin}]
set lower [finger_row load_lower pfet_01v8_lvt $px0 $y {Mout2 Mload2} \
    {Mout2 {vg_mid vg} Mload2 {nd_mid nd}} {vdd nd_mid vg_mid nd vg} nd]
set y [expr {[dict get $lower y2] + $row_gap}]
set upper [finger_row load_upper pfet_01v8_lvt $px0 $y {Mload1 Mout1} \
    {Mload1 {vdd nd_mid} Mout1 {vdd vg_mid}} {vdd nd_mid vg_mid} nd]
set load_y1 [expr {[dict get $upper y2] + $ring_margin + $ring_width}]

set lower_y [dict get $lower track_y]
hwire metal2 [dict get $lower_y vg] [dict get $lane vg] [expr {$px0 + 1.0}]
hwire metal2 [dict get $lower_y nd] [expr {[dict get $lower x2] - 1.0}] [dict get $lane nd]
dict lappend riser_y vg [dict get $lower_y vg]
dict lappend riser_y nd [dict get $lower_y nd]
foreach row [list $lower $upper] {
    set vdd_y [dict get [dict get $row track_y] vdd]
    hwire metal2 $vdd_y [expr {$load_x0 + $ring_width / 2}] [expr {$px0 + 1.0}]
    via1 [expr {$load_x0 + $ring_width / 2}] $vdd_y
    set bar_x [expr {[dict get $row x2] + 0.3}]
    via1 $bar_x [dict get $row bar_y]
    hwire metal2 [dict get $row bar_y] $bar_x [dict get $lane nd]
    dict lappend riser_y nd [dict get $row bar_y]
}
set column_x [expr {$px0 + 1.2}]
foreach net {nd_mid vg_mid} {
    riser $net $column_x [list [dict get [dict get $lower track_y] $net] [dict get [dict get $upper track_y] $net]]
    set column_x [expr {$column_x + $lane_pitch}]
}

rect nwell [expr {$load_x0 - 0.2}] [expr {$load_y0 - 0.2}] [expr {$load_x1 + 0.2}] [expr {$load_y1 + 0.2}]
ring n $load_x0 $load_y0 $load_x1 $load_y1
drop vdd [expr {$load_x0 + 0.3}] [expr {$load_y0 + 0.3}] metal1
drop vdd [expr {$load_x1 - 0.3}] [expr {$load_y0 + 0.3}] metal1

# risers of the pair and load nets
dict for {net ys} $riser_y {
    set x [dict get $lane $net]
    set net [string map {_left "" _right ""} $net]
    riser $net $x $ys
    if {$net in {va vb vg}} { drop $net $x [lindex [lsort -real $ys] 0] }
}

# compensation capacitor over the pair and the load, top plate on vg and bottom plate on vdd; the
# columns' bottom plates are joined by metal3 along the bottom edge, their top plates by metal4
# stubs down to the vg bus, which carries no metal3 under the plates (capm.11)
set b [device Cc sky130_fd_pr__cap_mim_m3_1 [concat $compensation {dummy 0 square 0 bconnect 1 tconnect 1}] \
    0 [expr {$pair_y0 - 0.5}]]
select cell Cc
move e [g [expr {$centre - ([lindex $b 2] - [lindex $b 0]) / 2}]]um
select clear
lassign [bounds Cc] cx1 cy1 cx2 cy2
rect metal3 $cx1 $cy1 $cx2 [expr {$cy1 + 1.0}]
lappend drops [list vdd $centre [expr {$cy1 + 0.5}]]
set column_pitch [expr {[dict get $compensation w] + 3.06}]
set stub_x [expr {$cx1 + 0.2 + [dict get $compensation w] / 2.0}]
for {set k 0} {$k < [dict get $compensation nx]} {incr k} {
    vwire metal4 [expr {$stub_x + $k * $column_pitch}] [dict get $bus_y vg] [expr {$cy1 + 0.5}] 0.52
}
hwire metal4 [dict get $bus_y vg] [dict get $lane vg] [expr {$stub_x + ([dict get $compensation nx] - 1) * $column_pitch}] 0.5

draw_buses $bus_y $ports
puts "bandgap_amp layout: [llength $drops] drops"
finish_cell bandgap_amp
quit -noprompt
