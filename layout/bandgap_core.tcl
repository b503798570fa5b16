# device sizes: W L nf, as in cells/bandgap_core.sch
set size {
    Mmira1 {40 20 4}  Mmira2 {40 20 4}
    Mmirb1 {40 20 4}  Mmirb2 {40 20 4}
    Mmiro1 {40 20 4}  Mmiro2 {40 20 4}
    Mcopy1 {10 20 1}  Mcopy2 {10 20 1}
    Mcasa  {20 2 2}   Mcasb  {20 2 2}   Mcaso {20 2 2}
    Mcbp1  {2 20 1}   Mcbp2  {2 20 1}
    Mnb    {1 4 1}    Mcbn   {1 4 1}
    Mdg2   {1 1 1}    Mdg1   {1 1 1}    Mdc2  {1 1 1}    Mdc1  {1 1 1}
    Mdn    {1 1 1}
}

# stacks: upper device, lower device, mid node, lower drain
set stacks {
    Mmira {Mmira1 Mmira2 ma pa}
    Mmirb {Mmirb1 Mmirb2 mb pb}
    Mmiro {Mmiro1 Mmiro2 mo po}
    Mcopy {Mcopy1 Mcopy2 mn vnb}
}

# resistors: units of w 2.85 um and l 10 um each; every unit is a behavioural resistor to the
# sign-off models, so the longest unit that keeps the three ratios near their centred values
set unit_w 2.85
set unit_l 10
set units {Rptat 10 Rvbea 102 Rvbeb 102 Rout 50}
set resistor_ends {Rptat {qb vb} Rvbea {vss va} Rvbeb {vss vb} Rout {vss vref}}
set array_rows 5

# output filter: MIM units of w by l um, nx by ny of them
set filter {w 30 l 30 nx 5 ny 2}

# spacing
set finger_gap 0.5
set device_gap 1.0
set mirror_row_gap 1.0
# resistor units at the kit's own spacing
set unit_gap 0.48
set row_gap 0.52
set ring_width 0.6
set ring_margin 1.5
set bus_pitch 1.0
set buses {vdd vss vg vc va vb vref vnb dis dis_b qb}
set ports {vdd vss vg vc va vb vref vnb dis dis_b}

source [file join [file dirname [info script]] draw.tcl]
start_cell bandgap_core

# resistor array

set resistors [dict keys $units]
set total 0
dict for {name n} $units { incr total $n }

# one unit, drawn once, to learn its outline
set b [device unit_probe sky130_fd_pr__res_xhigh_po_2p85 \
    [list w $unit_w l $unit_l nx 1 guard 0] 0 0]
set unit_h [expr {[lindex $b 3] - [lindex $b 1]}]
select cell unit_probe
delete
set unit_pitch [expr {$unit_w + $unit_gap}]
set row_pitch [expr {$unit_h + $row_gap}]

set rows $array_rows
set columns [expr {($total + $rows - 1) / $rows}]
set slack [expr {$rows * $columns - $total}]

# a resistor with neither end on vss is kept to an even number of rows, so that both of its ends
# leave on the right, next to the pnp array and the cascodes
set spans [dict create]
foreach name $resistors {
    set span $rows
    if {[lindex [dict get $resistor_ends $name] 0] ne "vss" && $rows % 2} { incr span -1 }
    dict set spans $name [expr {$span * $columns}]
}

# units dealt out in row order, each place to the resistor furthest behind its share
set slots {}
set placed [dict create]
foreach name $resistors { dict set placed $name 0 }
for {set k 0} {$k < $rows * $columns} {incr k} {
    set pick dummy
    set worst 0.0
    foreach name $resistors {
        set n [dict get $units $name]
        set span [dict get $spans $name]
        if {[dict get $placed $name] >= $n || $k >= $span} continue
        set lag [expr {double($k + 1) * $n / $span - [dict get $placed $name]}]
        if {$pick eq "dummy" || $lag > $worst} { set pick $name; set worst $lag }
    }
    if {$pick ne "dummy"} { dict incr placed $pick }
    lappend slots $pick
}
dict for {name n} $units {
    if {[dict get $placed $name] < $n} { error "$name: [dict get $placed $name] of $n units placed" }
}

# side lanes: per resistor a metal1 strap column, an end drop and a start drop
set side_width [expr {2.4 * [llength $resistors] + 1.0}]
set array_x0 [expr {$ring_width + $ring_margin + $side_width}]
set array_x1 [expr {$array_x0 + ($columns + 2) * $unit_pitch - $unit_gap}]
set array_y1 [expr {$ring_width + $ring_margin + $rows * $row_pitch - $row_gap}]
proc lane {side k offset} {
    global array_x0 array_x1
    if {$side eq "left"} {
        return [expr {$array_x0 - 1.0 - 2.4 * $k - $offset}]
    }
    return [expr {$array_x1 + 1.0 + 2.4 * $k + $offset}]
}

set resistor_index [dict create]
set i 0
foreach name $resistors { dict set resistor_index $name $i; incr i }
proc track {row side name} {
    global array_y1 row_pitch unit_h resistor_index
    set y0 [expr {$array_y1 - $unit_h - $row * $row_pitch}]
    set k [dict get $resistor_index $name]
    if {$side eq "bottom"} { return [expr {$y0 + 0.36 + 0.5 * $k}] }
    return [expr {$y0 + $unit_h - 0.36 - 0.5 * $k}]
}

# draw the units, rows running down from row 0 at the top
set unit_count [dict create]
set members [dict create]
for {set r 0} {$r < $rows} {incr r} {
    set y0 [expr {$array_y1 - $unit_h - $r * $row_pitch}]
    set row [concat dummy [lrange $slots [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]] dummy]
    for {set j 0} {$j < [llength $row]} {incr j} {
        set name [lindex $row $j]
        set x [expr {$array_x0 + $j * $unit_pitch}]
        dict incr unit_count $name
        set instance [expr {$name eq "dummy" ? "Rdummy" : $name}]_[dict get $unit_count $name]
        device $instance sky130_fd_pr__res_xhigh_po_2p85 \
            [list w $unit_w l $unit_l nx 1 guard 0] $x $y0
        set cx [expr {$x + $unit_w / 2}]
        if {$name eq "dummy"} {
            # both heads of a dummy go to the ring on local interconnect
            set to [expr {$cx < ($array_x0 + $array_x1) / 2 ? $ring_width / 2 : $array_x1 + $side_width + $ring_margin + $ring_width / 2}]
            foreach hy [list [expr {$y0 + 1.0}] [expr {$y0 + $unit_h - 1.0}]] {
                hwire locali $hy $cx $to 0.5
            }
        } else {
            dict lappend members $r,$name $cx
        }
    }
}

# units of a resistor in one row in series, alternating top and bottom heads
proc row_chain {r name} {
    global members
    set xs [dict get $members $r,$name]
    set k [llength $xs]
    for {set i 0} {$i < $k - 1} {incr i} {
        set side [expr {$i % 2 ? "bottom" : "top"}]
        set ty [track $r $side $name]
        set x1 [lindex $xs $i]
        set x2 [lindex $xs [expr {$i + 1}]]
        via1 $x1 $ty
        via1 $x2 $ty
        hwire metal2 $ty $x1 $x2
    }
    set left [list [lindex $xs 0] [track $r bottom $name]]
    set right [list [lindex $xs end] [track $r [expr {$k % 2 ? "top" : "bottom"}] $name]]
    return [list $left $right]
}

# a row's end brought out to a lane x on its track
proc row_end {point x} {
    lassign $point ux ty
    via1 $ux $ty
    hwire metal2 $ty $ux $x
    return $ty
}

# rows of a resistor joined at alternate sides by metal1 straps
dict for {name n} $units {
    set k [dict get $resistor_index $name]
    lassign [dict get $resistor_ends $name] start_net end_net
    set chain_rows {}
    for {set r 0} {$r < $rows} {incr r} {
        if {[dict exists $members $r,$name]} { lappend chain_rows $r }
    }
    set ends {}
    foreach r $chain_rows { lappend ends [row_chain $r $name] }

    # start: the first row's left end to the ring, or its right end to a drop
    if {$start_net eq "vss"} {
        set ty [row_end [lindex $ends 0 0] [expr {$ring_width / 2}]]
        via1 [expr {$ring_width / 2}] $ty
        set side right
    } else {
        set x [lane right $k 1.6]
        drop $start_net $x [row_end [lindex $ends 0 1] $x]
        set side left
    }

    for {set i 0} {$i < [llength $chain_rows] - 1} {incr i} {
        set index [expr {$side eq "right" ? 1 : 0}]
        set x [lane $side $k 0]
        set y1 [row_end [lindex $ends $i $index] $x]
        set y2 [row_end [lindex $ends [expr {$i + 1}] $index] $x]
        via1 $x $y1
        via1 $x $y2
        vwire metal1 $x $y1 $y2
        set side [expr {$side eq "right" ? "left" : "right"}]
    }

    # end: the last row's far end, to a drop
    set index [expr {$side eq "right" ? 1 : 0}]
    set x [lane $side $k 0.8]
    drop $end_net $x [row_end [lindex $ends end $index] $x]
}

set array_ring_x2 [expr {$array_x1 + $side_width + $ring_margin + $ring_width}]
set array_ring_y2 [expr {$array_y1 + $ring_margin + $ring_width}]
ring p 0 0 $array_ring_x2 $array_ring_y2
drop vss [expr {$array_ring_x2 - 0.3}] [expr {$array_ring_y2 - 0.3}] metal1

# output filter over the array, top plate on vref and bottom plate on vss

# placed at the origin first, then moved to end one unit short of the array's right edge
set b [device Cfilt sky130_fd_pr__cap_mim_m3_1 [concat $filter {dummy 0 square 0 bconnect 1 tconnect 1}] 0 0]
select cell Cfilt
move e [g [expr {$array_x1 - $unit_pitch - [lindex $b 2]}]]um
select clear
lassign [bounds Cfilt] cx1 cy1 cx2 cy2
puts "bandgap_core layout: filter [format {%.2f x %.2f um} [expr {$cx2 - $cx1}] [expr {$cy2 - $cy1}]]"

# the generator joins the plates of a column only, the bottom ones by a metal4 strip at the
# column's right edge, so the columns are joined by metal3 along the bottom edge and, above the
# array where no strip reaches, by metal4 from each column's top-plate stub
set column_pitch [expr {[dict get $filter w] + 3.06}]
set stub_x [expr {$cx1 + 0.2 + [dict get $filter w] / 2.0}]
set strap_y [expr {$cy2 + 1.0}]
for {set k 0} {$k < [dict get $filter nx]} {incr k} {
    vwire metal4 [expr {$stub_x + $k * $column_pitch}] [expr {$cy2 - 0.5}] $strap_y 0.52
}
hwire metal4 $strap_y $stub_x [expr {$stub_x + ([dict get $filter nx] - 1) * $column_pitch}] 0.6
rect metal3 $cx1 $cy1 $cx2 [expr {$cy1 + 1.0}]
set tap_x [expr {$stub_x + ([dict get $filter nx] - 1) * $column_pitch}]
via3 $tap_x $strap_y
lappend drops [list vref $tap_x $strap_y]
lappend drops [list vss [expr {$tap_x + 6.0}] [expr {$cy2 - 1.0}]]
set filter_y2 [expr {$strap_y + 0.3}]

# buses on metal4 across the top of the core, above the filter
set channel_y0 [expr {$filter_y2 + 1.0}]
set bus_y [dict create]
set i 0
foreach net $buses {
    dict set bus_y $net [expr {$channel_y0 + $i * $bus_pitch}]
    incr i
}
if {[dict get $bus_y [lindex $buses end]] + 0.25 > $array_ring_y2} {
    error "buses run past the top of the resistor array"
}

# PMOS: cascodes, vc diode and switches in the lower well

set pwell_x0 [expr {$array_ring_x2 + 3.0}]
set px0 [expr {$pwell_x0 + $ring_width + $ring_margin}]
set py0 [expr {$ring_width + $ring_margin}]

set cascode_counts [dict create]
foreach name {Mcasa Mcasb Mcaso} { dict set cascode_counts $name [lindex [dict get $size $name] 2] }
set cascode [finger_row cascode pfet_01v8_lvt $px0 $py0 [interdigitate $cascode_counts] \
    {Mcasa {pa va} Mcasb {pb vb} Mcaso {po vref}} {vdd pa pb po va vb vref} vc]
set ty [dict get $cascode track_y]
set right [expr {[dict get $cascode x2] - 1.5}]
foreach net {va vb vref} {
    drop $net $right [dict get $ty $net]
    set right [expr {$right - 1.0}]
}
drop vc $right [dict get $cascode bar_y] metal1

# vc diode: Mcbp1 from vdd to mc, Mcbp2 from mc to vc, both gates on vc
set x [expr {[dict get $cascode x2] + 2.0}]
set upper [mos Mcbp1 pfet_01v8_lvt $x $py0]
set lower [mos Mcbp2 pfet_01v8_lvt [expr {[dict get $upper right] + $device_gap}] $py0]
drop vdd [dict get $upper s] [mid $upper] metal1
hwire metal1 [mid $upper] [dict get $upper d] [dict get $lower s] 0.23
rect metal1 [expr {[dict get $lower gx2] - 0.2}] [expr {[dict get $lower y2] - 0.2}] \
    [expr {[dict get $lower d] + 0.115}] [expr {[dict get $lower g] + 0.115}]
drop vc [dict get $lower d] [mid $lower] metal1
set bar_y [expr {[dict get $upper top] + 0.5}]
hwire metal1 $bar_y [dict get $upper gx1] [dict get $lower gx2]
foreach q [list $upper $lower] {
    vwire metal1 [expr {([dict get $q gx1] + [dict get $q gx2]) / 2}] [dict get $q g] $bar_y 0.23
}

# switches: Mdg2 and Mdg1 stacked onto vg, Mdc2 and Mdc1 onto vc, gates on dis_b
set x [expr {[dict get $lower right] + 2.0}]
set switches {}
foreach {name net} {Mdg2 vdd Mdg1 vg Mdc2 vdd Mdc1 vc} {
    set p [mos $name pfet_01v8 $x $py0]
    dict set switches $name $p
    set x [expr {[dict get $p right] + $device_gap}]
}
foreach {upper lower} {Mdg2 Mdg1 Mdc2 Mdc1} {
    set a [dict get $switches $upper]
    set b [dict get $switches $lower]
    set my [expr {([dict get $a y1] + [dict get $a y2]) / 2}]
    hwire metal1 $my [dict get $a d] [dict get $b s] 0.23
}
drop vdd [dict get [dict get $switches Mdg2] s] [mid [dict get $switches Mdg2]] metal1
drop vg [dict get [dict get $switches Mdg1] d] [mid [dict get $switches Mdg1]] metal1
drop vdd [dict get [dict get $switches Mdc2] s] [mid [dict get $switches Mdc2]] metal1
drop vc [dict get [dict get $switches Mdc1] d] [mid [dict get $switches Mdc1]] metal1
set first [dict get $switches Mdg2]
set bar_y [expr {[dict get $first top] + 0.5}]
hwire metal1 $bar_y [dict get $first gx1] [expr {$x + 1.0}]
dict for {name q} $switches {
    vwire metal1 [expr {([dict get $q gx1] + [dict get $q gx2]) / 2}] [dict get $q g] $bar_y 0.23
}
drop dis_b [expr {$x + 1.0}] $bar_y metal1

set lower_x1 [expr {$x + 2.0 + $ring_margin + $ring_width}]
set lower_y1 [expr {[dict get $cascode y2] + $ring_margin + $ring_width}]
rect nwell [expr {$pwell_x0 - 0.2}] -0.2 [expr {$lower_x1 + 0.2}] [expr {$lower_y1 + 0.2}]
ring n $pwell_x0 0 $lower_x1 $lower_y1
drop vdd [expr {$lower_x1 - 0.3}] [expr {$lower_y1 - 0.3}] metal1

# pnp array

# Q1 in the middle of a 3 by 3 common centroid, the eight array devices around it; at the kit's
# pitch neighbouring devices share their collector ring
set pnp_pitch 6.44
set pnp_order {Q2a Q2b Q2c Q2h Q1 Q2d Q2g Q2f Q2e}
set pnp_x0 [expr {$lower_x1 + 3.0 + $ring_width + $ring_margin}]
set pnp_y0 [expr {$ring_width + $ring_margin}]
set centres [dict create]
for {set i 0} {$i < 9} {incr i} {
    set name [lindex $pnp_order $i]
    set col [expr {$i % 3}]
    set row [expr {2 - $i / 3}]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
    select cell $name
    box values {*}[select bbox]
    set x [expr {$pnp_x0 + $pnp_pitch * $col}]
    set y [expr {$pnp_y0 + $pnp_pitch * $row}]
    move to [g $x]um [g $y]um
    select clear
    dict set centres $name [list [expr {$x + 3.35}] [expr {$y + 3.35}]]
    # base to the collector ring, both on vss
    rect locali [expr {$x + 0.4}] [expr {$y + 3.1}] [expr {$x + 1.2}] [expr {$y + 3.6}]
}

# emitters of the array devices on a metal2 loop; Q1 leaves on metal3
set loop {}
foreach name {Q2a Q2b Q2c Q2d Q2e Q2f Q2g Q2h Q2a} {
    lassign [dict get $centres $name] x y
    via1 $x $y
    if {[llength $loop]} {
        lassign $loop px py
        if {$px == $x} { vwire metal2 $x $py $y 0.5 } else { hwire metal2 $y $px $x 0.5 }
    }
    set loop [list $x $y]
}
lassign [dict get $centres Q2a] x y
drop qb $x $y
lassign [dict get $centres Q1] x y
drop va $x $y metal1

set pnp_x2 [expr {$pnp_x0 + 2 * $pnp_pitch + 6.7 + $ring_margin + $ring_width}]
set pnp_y2 [expr {$pnp_y0 + 2 * $pnp_pitch + 6.7 + $ring_margin + $ring_width}]
ring p [expr {$pnp_x0 - $ring_margin - $ring_width}] 0 $pnp_x2 $pnp_y2
drop vss [expr {$pnp_x2 - 0.3}] [expr {$pnp_y2 - 0.3}] metal1

# bias and disable NMOS

set nx0 [expr {$pnp_x2 + 3.0 + $ring_width + $ring_margin}]
set ny0 [expr {$ring_width + $ring_margin}]
set p [mos Mdn nfet_01v8 $nx0 $ny0]
drop vss [dict get $p s] [mid $p] metal1
drop vnb [dict get $p d] [mid $p] metal1
drop dis [expr {([dict get $p gx1] + [dict get $p gx2]) / 2}] [dict get $p g] metal1
set p [mos Mnb nfet_01v8 [expr {[dict get $p right] + $device_gap}] $ny0]
set mnb $p
drop vss [dict get $p s] [mid $p] metal1
rect metal1 [expr {[dict get $p gx2] - 0.2}] [expr {[dict get $p y2] - 0.2}] \
    [expr {[dict get $p d] + 0.115}] [expr {[dict get $p g] + 0.115}]
set p [mos Mcbn nfet_01v8 [expr {[dict get $p right] + $device_gap}] $ny0]
drop vss [dict get $p s] [mid $p] metal1
drop vc [dict get $p d] [mid $p] metal1
# vnb: the Mnb diode and the Mcbn gate on one bar
set bar_y [expr {[dict get $p top] + 0.5}]
hwire metal1 $bar_y [dict get $mnb gx1] [dict get $p gx2]
foreach q [list $mnb $p] {
    vwire metal1 [expr {([dict get $q gx1] + [dict get $q gx2]) / 2}] [dict get $q g] $bar_y 0.23
}
drop vnb [expr {([dict get $mnb gx1] + [dict get $mnb gx2]) / 2}] $bar_y metal1
set nmos_x2 [expr {[dict get $p right] + $ring_margin + $ring_width}]
set nmos_y2 [expr {$bar_y + 0.3 + $ring_margin + $ring_width}]
ring p [expr {$nx0 - $ring_margin - $ring_width}] 0 $nmos_x2 $nmos_y2
drop vss [expr {$nmos_x2 - 0.3}] [expr {$nmos_y2 - 0.3}] metal1

# PMOS: mirror stacks in the upper well

# every stack device gives half its fingers to each of two rows, the upper devices to the top
# two rows and the lower devices to the next two, so that each row is centroidal on its own
lassign [dict get $size Mmira1] w l nf
foreach {stack devices} $stacks {
    foreach device [lrange $devices 0 1] {
        lassign [dict get $size $device] dw dl dnf
        if {double($dw) / $dnf != double($w) / $nf || $dl != $l} {
            error "$device: finger differs from the mirror's, so it cannot sit in the mirror rows"
        }
    }
}
set mirror_rows {}
foreach level {0 1} {
    foreach part {0 1} {
        set counts [dict create]
        set nets [dict create]
        set mids {}
        set drains {}
        foreach {stack devices} $stacks {
            lassign [lrange $devices 2 3] mid drain
            set device [lindex $devices $level]
            set n [lindex [dict get $size $device] 2]
            set n [expr {$part == 0 ? $n - $n / 2 : $n / 2}]
            if {$n == 0} continue
            dict set counts $device $n
            lappend mids $mid
            if {$level == 0} {
                dict set nets $device [list vdd $mid]
            } else {
                dict set nets $device [list $mid $drain]
                lappend drains $drain
            }
        }
        lappend mirror_rows [list mirror$level$part $counts $nets [concat vdd $mids $drains]]
    }
}

set mirror_y0 [expr {max($lower_y1, $pnp_y2, $nmos_y2) + 3.0}]
set y [expr {$mirror_y0 + $ring_width + $ring_margin}]
set row_tracks {}
set bars {}
set mirror_x2 $px0
foreach item [lreverse $mirror_rows] {
    lassign $item prefix counts nets tracks
    set row [finger_row $prefix pfet_01v8_lvt $px0 $y [interdigitate $counts] $nets $tracks vg]
    lappend row_tracks [dict get $row track_y]
    lappend bars [dict get $row bar_y]
    set mirror_x2 [expr {max($mirror_x2, [dict get $row x2])}]
    set y [expr {[dict get $row y2] + $mirror_row_gap}]
    # tap strip above the lower devices
    if {$prefix eq "mirror10"} {
        set strip_y [expr {$y - $mirror_row_gap + 1.0}]
        set y [expr {$strip_y + $ring_width + 1.0}]
    }
}
set mirror_y1 [expr {$y - $mirror_row_gap + $ring_margin + $ring_width}]

# row joins on metal3 over the left dummies, clear of their contacts
set column_x [expr {$px0 + 1.2}]
foreach net {vdd vg ma mb mo mn pa pb po vnb} {
    set ys {}
    foreach row [concat $row_tracks [list [dict get $cascode track_y]]] {
        if {[dict exists $row $net]} { lappend ys [dict get $row $net] }
    }
    switch $net {
        vdd { foreach ty $ys { drop vdd $column_x $ty } }
        vg { foreach by $bars { drop vg $column_x $by metal1 } }
        vnb { foreach ty $ys { drop vnb $column_x $ty } }
        default { riser $net $column_x $ys }
    }
    set column_x [expr {$column_x + 0.8}]
}

set mirror_x1 [expr {$mirror_x2 + $ring_margin + $ring_width}]
rect nwell [expr {$pwell_x0 - 0.2}] [expr {$mirror_y0 - 0.2}] [expr {$mirror_x1 + 0.2}] [expr {$mirror_y1 + 0.2}]
ring n $pwell_x0 $mirror_y0 $mirror_x1 $mirror_y1
# a tap strip between the upper and lower devices keeps the inner rows within 15 um of a tap (LU.3)
tap n $pwell_x0 $strip_y $mirror_x1 [expr {$strip_y + $ring_width}]
drop vdd [expr {$mirror_x1 - 0.3}] [expr {$mirror_y1 - 0.3}] metal1

# drops and buses

draw_buses $bus_y $ports
puts "bandgap_core layout: $rows rows of $columns resistor units, $slack empty; [llength $drops] drops"
finish_cell bandgap_core
quit -noprompt
