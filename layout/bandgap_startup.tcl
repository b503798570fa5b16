# device sizes: W L nf, as in cells/bandgap_startup.sch
set size {
    Mrep1 {4 20 1}     Mrep2 {4 20 1}     Mrepc {4 2 1}
    Mup1  {2 20 1}     Mup2  {2 20 1}     Mpen  {0.42 1 1}
    Mlim1 {1 20 1}     Mlim2 {1 20 1}
    Mtr1 {0.42 16 1}   Mtr2 {0.42 16 1}   Mtr3 {0.42 16 1}
    Mtr4 {0.42 16 1}   Mtr5 {0.42 16 1}   Mtr6 {0.42 16 1}
    Mdp1 {0.42 16 1}   Mdp2 {0.42 16 1}   Mdp3 {0.42 16 1}
    Mdp4 {0.42 16 1}   Mdp5 {0.42 16 1}   Mdp6 {0.42 16 1}
    Mts  {0.42 1 1}    Msw1 {0.42 1 1}    Msw2 {0.42 1 1}
    Mdet {2 1 1}       Msense {1.35 8 1}  Mhold {0.42 1 1}
    Mkg1 {1 4 1}       Mkg2 {1 4 1}       Mkg3 {1 1 1}
    Mkc1 {0.42 8 1}    Mkc2 {0.42 8 1}
}

# resistors: res_xhigh_po_0p69 units in series, with a dummy at each end of every row
set unit_w 0.69
set unit_l 20.4
set kick_l 22.5
set unit_gap 0.48
set row_gap 0.52
set sense_units 29
set shunt_units 15
set kick_units 2

# kick capacitor
set mim {w 10 l 10 nx 1 ny 1 dummy 0 square 0 bconnect 1 tconnect 1}

set ring_width 0.6
set ring_margin 1.0
set row_space 1.2
set finger_gap 0.5
set bus_pitch 1.0
set buses {vss vdd vg vc dis det sense kg3 sw kick dis_b}
set ports {vdd vss vg vc dis dis_b}

source [file join [file dirname [info script]] draw.tcl]
start_cell bandgap_startup

set pin [dict create]

# a row of devices from x, bottom edge at y; a number in the list adds that much space
proc row {x y devices} {
    global pin finger_gap
    foreach item $devices {
        if {[string is double $item]} {
            set x [expr {$x + $item}]
            continue
        }
        lassign $item name model
        set p [mos $name $model $x $y]
        dict set pin $name $p
        set x [expr {[dict get $p right] + $finger_gap}]
    }
    return [expr {$x - $finger_gap}]
}

proc pin {name key} {
    global pin
    return [dict get $pin $name $key]
}

proc gate_x {name} {
    return [expr {([pin $name gx1] + [pin $name gx2]) / 2}]
}

# height shared by the terminals of two devices that stand on one edge
proc shared_mid {a b} {
    return [expr {(max([pin $a y1], [pin $b y1]) + min([pin $a y2], [pin $b y2])) / 2}]
}

# series join on metal1 from the right terminal of a to the left terminal of b
proc link {a b {width 0.23}} {
    hwire metal1 [shared_mid $a $b] [pin $a d] [pin $b s] $width
}

# gates joined on a metal1 bar above them, from x1 to x2
proc gate_bar {names x1 x2} {
    set top 0
    foreach name $names { set top [expr {max($top, [pin $name top])}] }
    set bar_y [expr {$top + 0.5}]
    hwire metal1 $bar_y $x1 $x2
    foreach name $names { vwire metal1 [gate_x $name] [pin $name g] $bar_y 0.23 }
    return $bar_y
}

# a terminal run down on metal1 to a tap strip at y
proc strap_down {name side y} {
    vwire metal1 [pin $name $side] $y [pin $name y1] 0.23
}

# NMOS row, placed first for its height and moved beside the array once the PMOS well is drawn

set ny0 [expr {$ring_width + $ring_margin}]
set x0 2.0
set nmos {Msw2 Mdet Mkg3 Mkg2 Mkg1 Mkc1 Mkc2 Mhold Msense}
set nmos_x2 [row $x0 $ny0 [list {Msw2 nfet_01v8} {Mdet nfet_01v8_lvt} {Mkg3 nfet_01v8} \
    {Mkg2 nfet_01v8} {Mkg1 nfet_01v8} {Mkc1 nfet_01v8} {Mkc2 nfet_01v8} {Mhold nfet_01v8} \
    {Msense nfet_01v8_lvt}]]
set kick_top 0
foreach name {Mkg2 Mkg1 Mkc1 Mkc2} { set kick_top [expr {max($kick_top, [pin $name top])}] }
set nmos_y2 [expr {max([pin Mdet top], $kick_top + 0.66) + $ring_margin + $ring_width}]

# move placed devices right by dx, with their terminals
proc shift {names dx} {
    global pin
    set dx [g $dx]
    foreach name $names {
        select cell $name
        move e ${dx}um
        select clear
        foreach key {s d gx1 gx2 left right} { dict set pin $name $key [expr {[pin $name $key] + $dx}] }
    }
}

# PMOS well

set py0 [expr {$nmos_y2 + 1.5}]
set y [expr {$py0 + $ring_width + $ring_margin}]

# trickle and detector stacks fold back in pairs of rows, the trickle's stack then Mts into ud,
# the detector's into det beside the Msw1 inverter
set rows {
    A {{Mtr3 pfet_01v8} {Mtr2 pfet_01v8} {Mtr1 pfet_01v8}}
    B {{Mtr4 pfet_01v8} {Mtr5 pfet_01v8} {Mtr6 pfet_01v8} {Mts pfet_01v8}}
    C {{Mdp3 pfet_01v8} {Mdp2 pfet_01v8} {Mdp1 pfet_01v8}}
    D {{Mdp4 pfet_01v8} {Mdp5 pfet_01v8} {Mdp6 pfet_01v8} 0.5 {Msw1 pfet_01v8}}
    E {{Mlim2 pfet_01v8} {Mlim1 pfet_01v8}}
    F {{Mpen pfet_01v8} {Mup1 pfet_01v8_lvt} {Mup2 pfet_01v8_lvt}}
    G {{Mrep1 pfet_01v8_lvt} {Mrep2 pfet_01v8_lvt} {Mrepc pfet_01v8_lvt}}
}
set row_y [dict create]
set row_x2 $x0
foreach {label devices} $rows {
    dict set row_y $label $y
    set row_x2 [expr {max($row_x2, [row $x0 $y $devices])}]
    set top 0
    foreach item $devices {
        if {![string is double $item]} { set top [expr {max($top, [pin [lindex $item 0] top])}] }
    }
    set y [expr {$top + $row_space}]
}
foreach {a b} {Mtr3 Mtr2 Mtr2 Mtr1 Mtr4 Mtr5 Mtr5 Mtr6 Mtr6 Mts Mdp3 Mdp2 Mdp2 Mdp1 Mdp4 Mdp5
               Mdp5 Mdp6 Mlim2 Mlim1 Mpen Mup1 Mup1 Mup2 Mrep1 Mrep2 Mrep2 Mrepc} {
    link $a $b
}

# right lane: pu0 and ud risers, then the vss column of the stack gates
set lane_x [expr {$row_x2 + 1.0}]
set pu0_x $lane_x
set ud_x [expr {$lane_x + 0.8}]
set vss_x [expr {$lane_x + 1.6}]
set pwell_x2 [expr {$vss_x + 0.4 + $ring_width}]

# the left ends of each folded pair of rows meet on metal1 beside the ring
set fold_x [expr {$x0 - 0.6}]
foreach {a b} {Mtr3 Mtr4 Mdp3 Mdp4} {
    set ya [shared_mid $a $a]
    set yb [shared_mid $b $b]
    hwire metal1 $ya $fold_x [pin $a s] 0.23
    hwire metal1 $yb $fold_x [pin $b s] 0.23
    vwire metal1 $fold_x $ya $yb 0.23
}

# stack gates on vss, each row's bar out to the lane column
set bars {}
foreach names {{Mtr3 Mtr2 Mtr1} {Mtr4 Mtr5 Mtr6} {Mdp3 Mdp2 Mdp1} {Mdp4 Mdp5 Mdp6} {Mlim2 Mlim1}} {
    lappend bars [gate_bar $names [pin [lindex $names 0] gx1] $vss_x]
}
vwire metal1 $vss_x [lindex $bars 0] [lindex $bars end]
drop vss $vss_x [lindex $bars 0] metal1

# pu0: Mpen and Mup1, the stacks' tops and Msw1, on metal2 to the lane
set pu0_ys {}
foreach {name side} {Mtr1 d Mdp1 d Msw1 d} {
    set ty [shared_mid $name $name]
    via1 [pin $name $side] $ty
    hwire metal2 $ty [pin $name $side] $pu0_x
    lappend pu0_ys $ty
}
set ty [shared_mid Mpen Mup1]
set tx [expr {([pin Mpen d] + [pin Mup1 s]) / 2}]
via1 $tx $ty
hwire metal2 $ty $tx $pu0_x
lappend pu0_ys $ty
riser pu0 $pu0_x $pu0_ys

# ud: Mup2, Mts and Mlim1 to the lane; Mup2's joins above the pu0 track
set ud_ys {}
foreach {name ty} [list Mts [shared_mid Mts Mts] Mlim1 [shared_mid Mlim1 Mlim1] \
                        Mup2 [expr {[pin Mup2 y2] - 0.3}]] {
    via1 [pin $name d] $ty
    hwire metal2 $ty [pin $name d] $ud_x
    lappend ud_ys $ty
}
riser ud $ud_x $ud_ys

# det: Mdp6 to the Msw1 gate on metal2; sw: Msw1's drain and the Mts gate on one column
set det_y [pin Msw1 g]
via1 [pin Mdp6 d] [shared_mid Mdp6 Mdp6]
vwire metal2 [pin Mdp6 d] [shared_mid Mdp6 Mdp6] $det_y
via1 [gate_x Msw1] $det_y
hwire metal2 $det_y [pin Mdp6 d] [gate_x Msw1]
drop det [pin Mdp6 d] [shared_mid Mdp6 Mdp6]
set sw_x [pin Msw1 s]
drop sw $sw_x [shared_mid Msw1 Msw1] metal1
drop sw $sw_x [pin Mts g] metal1

drop kick [pin Mlim2 s] [shared_mid Mlim2 Mlim2] metal1
drop dis [gate_x Mpen] [pin Mpen g] metal1

# vdd: Mpen and Mrep1 to the ring
foreach name {Mpen Mrep1} {
    hwire metal1 [shared_mid $name $name] [expr {$ring_width / 2}] [pin $name s] 0.23
}

# vg: the copy and replica bars on one column
set vg_x [expr {$x0 + 10.0}]
set bar_f [gate_bar {Mup1 Mup2} [pin Mup1 gx1] [pin Mup2 gx2]]
set bar_g [gate_bar {Mrep1 Mrep2} [pin Mrep1 gx1] [pin Mrep2 gx2]]
drop vg $vg_x $bar_f metal1
drop vg $vg_x $bar_g metal1
drop vc [expr {[gate_x Mrepc] - 0.35}] [pin Mrepc g] metal1
drop sense [pin Mrepc d] [shared_mid Mrepc Mrepc] metal1

set py1 [expr {$bar_g + 0.16 + $ring_margin + $ring_width}]
rect nwell -0.2 [expr {$py0 - 0.2}] [expr {$pwell_x2 + 0.2}] [expr {$py1 + 0.2}]
ring n 0 $py0 $pwell_x2 $py1
foreach x [list [expr {$x0 + 27.0}] [expr {$x0 + 48.0}]] {
    drop vdd $x [expr {$py0 + $ring_width / 2}] metal1
}

# NMOS wiring, Msense next to the sense units

set array_x1 [expr {$pwell_x2 + 1.8}]
shift $nmos [expr {$array_x1 - $ring_margin - $nmos_x2}]
foreach {a b} {Msw2 Mdet Mkg3 Mkg2 Mkg2 Mkg1 Mkc1 Mkc2 Mkc2 Mhold} { link $a $b }
# as wide as the via pad that the kick bar lands on, to leave no notch
link Mhold Msense 0.32
set tap_y [expr {$ring_width / 2}]
foreach {name side} {Msw2 d Mdet s Mkc2 d Mhold s Msense d} { strap_down $name $side $tap_y }

# det: Mdet's drain to the Msw2 gate on metal2
set det_y [pin Msw2 g]
via1 [pin Mdet d] $det_y
via1 [gate_x Msw2] $det_y
hwire metal2 $det_y [gate_x Msw2] [pin Mdet d]
drop det [pin Mdet d] $det_y
drop sw [pin Msw2 s] [shared_mid Msw2 Msw2] metal1
drop sense [gate_x Mdet] [pin Mdet g] metal1
drop kg3 [pin Mkg3 s] [shared_mid Mkg3 Mkg3] metal1
drop dis_b [gate_x Mkg3] [pin Mkg3 g] metal1
drop vg [pin Mkg1 d] [shared_mid Mkg1 Mkg1] metal1
drop vc [pin Mkc1 s] [shared_mid Mkc1 Mkc1] metal1
drop dis [gate_x Mhold] [pin Mhold g] metal1
drop sense [gate_x Msense] [pin Msense g] metal1

# kick: the gates of both stacks on one bar, down to the Mhold and Msense drains on metal2
set kick_x [expr {([pin Mhold d] + [pin Msense s]) / 2}]
set kick_bar [gate_bar {Mkg2 Mkg1 Mkc1 Mkc2} [pin Mkg2 gx1] $kick_x]
set kick_link [shared_mid Mhold Msense]
via1 $kick_x $kick_bar
via1 $kick_x $kick_link
vwire metal2 $kick_x $kick_link $kick_bar
drop kick [expr {[pin Mkc2 gx2] - 3.0}] $kick_bar metal1

# resistor array: sense and shunt units in two rows

set ax0 [expr {$array_x1 + $ring_width + $ring_margin}]
set unit_pitch [expr {$unit_w + $unit_gap}]
set b [device unit_probe sky130_fd_pr__res_xhigh_po_0p69 [list w $unit_w l $unit_l nx 1 guard 0] 0 0]
set unit_h [expr {[lindex $b 3] - [lindex $b 1]}]
select cell unit_probe
delete
set kick_h [expr {$unit_h - $unit_l + $kick_l}]
set head 1.28

# slots of each row from the left; the sense end of both resistors is in the middle of the lower row
set upper [concat dummy [lrepeat $sense_units Rsense] [lrepeat $shunt_units Rshunt] dummy]
set lower $upper
set ry [dict create lower [expr {$ring_width + $ring_margin}]]
dict set ry upper [expr {[dict get $ry lower] + $unit_h + $row_gap}]
set unit_count [dict create]
set cx [dict create]
proc unit {r j name x l} {
    global unit_count unit_w ry cx
    dict incr unit_count $name
    set instance [expr {$name eq "dummy" ? "Rdummy" : $name}]_[dict get $unit_count $name]
    device $instance sky130_fd_pr__res_xhigh_po_0p69 [list w $unit_w l $l nx 1 guard 0] $x [dict get $ry $r]
    dict set cx $r,$j [expr {$x + $unit_w / 2}]
}
foreach r {lower upper} {
    set slots [set $r]
    for {set j 0} {$j < [llength $slots]} {incr j} {
        set name [lindex $slots $j]
        unit $r $j $name [expr {$ax0 + $j * $unit_pitch}] $unit_l
    }
}
set array_x2 [expr {$ax0 + [llength $lower] * $unit_pitch - $unit_gap + $ring_margin + $ring_width}]
set array_y2 [expr {[dict get $ry upper] + $unit_h + $ring_margin + $ring_width}]

# head centres of a unit
proc head {r j side {h ""}} {
    global ry unit_h head cx
    if {$h eq ""} { set h $unit_h }
    set y [dict get $ry $r]
    return [expr {$side eq "bottom" ? $y + $head : $y + $h - $head}]
}
proc ucx {r j} {
    global cx
    return [dict get $cx $r,$j]
}

# neighbouring units joined by a metal1 bridge over their heads
proc bridge {r j k side {h ""}} {
    set y [head $r $j $side $h]
    rect metal1 [expr {[ucx $r $j] - 0.15}] [expr {$y - 0.25}] [expr {[ucx $r $k] + 0.15}] [expr {$y + 0.25}]
}

# a chain from slot first to slot last in one row, its first unit entered at side
proc chain {r first last side {h ""}} {
    set step [expr {$last > $first ? 1 : -1}]
    set side [expr {$side eq "bottom" ? "top" : "bottom"}]
    for {set j $first} {$j != $last} {incr j $step} {
        bridge $r $j [expr {$j + $step}] $side $h
        set side [expr {$side eq "bottom" ? "top" : "bottom"}]
    }
    return $side
}

# units of the upper and lower rows above one another joined across the row gap
proc cross {j} {
    set x [ucx lower $j]
    rect metal1 [expr {$x - 0.15}] [head lower $j top] [expr {$x + 0.15}] [head upper $j bottom]
}

set s_first $sense_units
set h_first [expr {$sense_units + 1}]
set h_last [expr {$sense_units + $shunt_units}]
set end [chain lower $s_first 1 bottom]
if {$end ne "top"} { error "Rsense: lower row ends at its bottom" }
cross 1
set end [chain upper 1 $s_first bottom]
if {$end ne "top"} { error "Rsense: upper row ends at its bottom" }
set end [chain lower $h_first $h_last bottom]
if {$end ne "top"} { error "Rshunt: lower row ends at its bottom" }
cross $h_last
set end [chain upper $h_last $h_first bottom]
if {$end ne "top"} { error "Rshunt: upper row ends at its bottom" }

# ends: sense on the lower heads of both first units, Rsense into the top ring, Rshunt to sh
set top_tap [expr {$array_y2 - $ring_width / 2}]
set bottom_tap [expr {$ring_width / 2}]
bridge lower $s_first $h_first bottom
set x [ucx upper $s_first]
vwire metal1 $x [head upper $s_first top] $top_tap 0.3

# dummies: both heads and the ring on metal1
for {set j 0} {$j < [llength $lower]} {incr j} {
    if {[lindex $lower $j] ne "dummy"} continue
    set x [ucx lower $j]
    vwire metal1 $x $bottom_tap [head lower $j top] 0.3
}
for {set j 0} {$j < [llength $upper]} {incr j} {
    if {[lindex $upper $j] ne "dummy"} continue
    set x [ucx upper $j]
    vwire metal1 $x [head upper $j bottom] $top_tap 0.3
}

ring p $array_x1 0 $array_x2 $array_y2
drop vss [expr {$array_x1 + $ring_width / 2}] [expr {$py0 + 1.0}] metal1

# sense: the junction to the Msense gate along the lower row's bottom heads
set sense_y [pin Msense g]
set x [ucx lower $s_first]
via1 $x $sense_y
hwire metal2 $sense_y [gate_x Msense] $x

# NMOS ring, sharing its right side with the array's
ring p 0 0 [expr {$array_x1 + $ring_width}] $nmos_y2

# pnp shunt: four devices in a row beside the array, emitters on sh

set pnp_pitch 6.44
set qy0 [expr {$py1 + 1.5 + $ring_width + $ring_margin}]
set qx0 [expr {$array_x1 - $ring_margin - 4 * $pnp_pitch - 0.26}]
set emitters {}
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$qx0 + $k * $pnp_pitch}]
    device Qshunt[expr {$k + 1}] sky130_fd_pr__pnp_05v5_W3p40L3p40 {} $x $qy0
    rect locali [expr {$x + 0.4}] [expr {$qy0 + 3.1}] [expr {$x + 1.2}] [expr {$qy0 + 3.6}]
    lappend emitters [expr {$x + 3.35}]
    via1 [lindex $emitters end] [expr {$qy0 + 3.35}]
}
set ey [expr {$qy0 + 3.35}]
hwire metal2 $ey [lindex $emitters 0] [lindex $emitters end] 0.5
set qy1 [expr {$qy0 + 6.7 + $ring_margin + $ring_width}]
ring p [expr {$qx0 - $ring_margin - $ring_width}] [expr {$py1 + 1.5}] [expr {$array_x1 + $ring_width}] $qy1

# kick resistor beside the pnps: vss at the bottom of its first unit, kg3 at the bottom of its last

set kick_slots [concat dummy [lrepeat $kick_units Rkick] dummy]
set kring_x2 [expr {$qx0 - $ring_margin - $ring_width}]
set kring_x1 [expr {$kring_x2 - [llength $kick_slots] * $unit_pitch + $unit_gap - 2 * ($ring_margin + $ring_width)}]
dict set ry kick [expr {$py1 + 1.5 + $ring_width + $ring_margin}]
set kx0 [expr {$kring_x1 + $ring_width + $ring_margin}]
for {set j 0} {$j < [llength $kick_slots]} {incr j} {
    unit kick $j [lindex $kick_slots $j] [expr {$kx0 + $j * $unit_pitch}] $kick_l
}
set kring_y1 [expr {[dict get $ry kick] + $kick_h + $ring_margin + $ring_width}]
set kick_bottom [expr {$py1 + 1.5 + $ring_width / 2}]
foreach j [list 0 [expr {[llength $kick_slots] - 1}]] {
    vwire metal1 [ucx kick $j] $kick_bottom [head kick $j top $kick_h] 0.3
}
vwire metal1 [ucx kick 1] $kick_bottom [head kick 1 bottom $kick_h] 0.3
set end [chain kick 1 $kick_units bottom $kick_h]
if {$end ne "bottom"} { error "Rkick: ends at its top" }
drop kg3 [ucx kick $kick_units] [head kick $kick_units bottom $kick_h] metal1
ring p $kring_x1 [expr {$py1 + 1.5}] [expr {$kring_x2 + $ring_width}] $kring_y1

# sh: from the last emitter up to the shunt's end on the upper row's top heads
set sh_x [ucx upper $h_first]
set sh_y [head upper $h_first top]
via1 $sh_x $sh_y
vwire metal2 [lindex $emitters end] $ey $sh_y
hwire metal2 $sh_y [lindex $emitters end] $sh_x

# kick capacitor over the shunt units of the upper row: top plate on dis_b, bottom plate on kick

set mx [ucx upper [expr {$h_first + 2}]]
set my [expr {[dict get $ry upper] + 10.0}]
set b [device Ckick sky130_fd_pr__cap_mim_m3_1 $mim $mx $my]
lassign $b cx1 cy1 cx2 cy2

# bus channel across the lower PMOS rows and the array

set channel_y0 [expr {[dict get $row_y A] + 0.6}]
set bus_y [dict create]
set i 0
foreach net $buses {
    dict set bus_y $net [expr {$channel_y0 + $i * $bus_pitch}]
    incr i
}

# dis_b is the top bus, so the top plate reaches it on metal4 alone; the bottom plate leaves on
# metal3 from its margin beside the capacitor's top-plate contacts
set plate_x [expr {$cx1 + 5.2}]
vwire metal4 $plate_x [dict get $bus_y dis_b] [expr {$cy1 + 5.0}] 0.6
lappend drops [list kick [expr {$cx1 + 11.0}] [expr {$cy1 + 0.3}]]

draw_buses $bus_y $ports
set east 0
foreach d $drops { if {[lindex $d 0] eq "dis_b"} { set east [expr {max($east, [lindex $d 1])}] } }
hwire metal4 [dict get $bus_y dis_b] $east $plate_x 0.5

# port buses run on to the block's left edge; sense and kick keep their names in the top cell
foreach net [concat $ports sense kick] {
    set a 1e9
    foreach d $drops { if {[lindex $d 0] eq $net} { set a [expr {min($a, [lindex $d 1])}] } }
    set by [dict get $bus_y $net]
    if {$net in $ports} {
        hwire metal4 $by 0.25 $a 0.5
    } else {
        box [g [expr {$a - 0.25}]]um [g [expr {$by - 0.25}]]um [g [expr {$a + 0.25}]]um [g [expr {$by + 0.25}]]um
        label $net c metal4
    }
}

puts "bandgap_startup layout: [llength $drops] drops"
finish_cell bandgap_startup
quit -noprompt
