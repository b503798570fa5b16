# device sizes: W L nf, as in cells/mode_drivers.sch; M1 and M4 are drawn as two parallel halves
set size {
    M1  {5 0.5 1}   M2  {0.42 12 1}  M3  {0.42 12 1}  M4  {5 6 1}
    M5  {2 0.5 1}   M6  {1 0.15 1}
    M7  {4 0.5 1}   M8  {1 0.15 1}
    M9  {2 0.5 1}   M10 {1 0.15 1}
    M11 {2 0.5 1}   M12 {1 0.15 1}
}

# inverters: PMOS, NMOS, input, output
set inverters {
    {M5 M6 delay dis}
    {M7 M8 dis dis_b}
    {M9 M10 test_n en}
    {M11 M12 en en_b}
}

# spacing
set finger_gap 0.5
set ring_width 0.6
set ring_margin 0.6
# the left margin also holds the disable_request column
set side_margin 1.0
set row_gap 0.6
set region_gap 1.0
set inverter_pitch 2.2
set bus_pitch 1.0
set buses {vss disable_request delay dis dis_b test_n en en_b vdd}
set ports {vdd vss disable_request test_n dis dis_b en en_b}

source [file join [file dirname [info script]] draw.tcl]
start_cell mode_drivers

proc centre {p} { return [expr {([dict get $p gx1] + [dict get $p gx2]) / 2}] }

# NMOS: delay stack and capacitor at the bottom, inverter pull-downs above

set x0 [expr {$ring_width + $side_margin}]
set y0 [expr {$ring_width + $ring_margin}]
set ring_x [expr {$ring_width / 2}]
set request_x [expr {$ring_width + 0.4}]

set m3 [mos M3 nfet_01v8 $x0 $y0]
set m2 [mos M2 nfet_01v8 $x0 [expr {[dict get $m3 top] + $row_gap}]]

# M3 from vss to mid, M2 from mid to delay; mid on the right
hwire metal1 [mid $m3] $ring_x [dict get $m3 s] 0.23
foreach p [list $m3 $m2] { via1 [dict get $p d] [mid $p] }
vwire metal2 [dict get $m3 d] [mid $m3] [mid $m2]
drop delay [dict get $m2 s] [mid $m2] metal1

# both gates on disable_request, joined in the left margin
foreach p [list $m3 $m2] { hwire metal1 [dict get $p g] $request_x [dict get $p gx2] 0.23 }
vwire metal1 $request_x [dict get $m3 g] [dict get $m2 g] 0.23
drop disable_request $request_x [dict get $m2 g] metal1

# delay capacitor: both halves with source and drain on a vss track, gates on one bar
set m4a [mos M4a nfet_01v8 $x0 [expr {[dict get $m2 top] + $row_gap}] M4]
set m4b [mos M4b nfet_01v8 [expr {[dict get $m4a right] + $finger_gap}] [dict get $m4a bottom] M4]
set n_x1 [expr {[dict get $m4b right] + $ring_margin + $ring_width}]
set track_y [mid $m4a]
hwire metal2 $track_y $ring_x [expr {$n_x1 - $ring_x}]
foreach x [list $ring_x [expr {$n_x1 - $ring_x}]] { via1 $x $track_y }
foreach p [list $m4a $m4b] {
    foreach side {s d} { via1 [dict get $p $side] $track_y }
}
hwire metal1 [dict get $m4a g] [centre $m4a] [centre $m4b] 0.23

# inverter columns: each NMOS centred under its PMOS, the input column on the left and the output
# on the PMOS drain; a pfet of L 0.5 is 1.44 um wide with its well, the 1/0.15 nfet 0.73 um
set pmos_width 1.44
set nmos_width 0.73
set inverter_x0 [expr {$x0 + 2 * $pmos_width + $finger_gap + 0.6}]
set n_y [expr {[dict get $m4a top] + $row_gap}]
set columns {}
set nmos_pins [dict create]
set i 0
foreach inverter $inverters {
    lassign $inverter pmos nmos input output
    set px [expr {$inverter_x0 + $i * $inverter_pitch}]
    set input_x [expr {$px - 0.35}]
    set output_x [expr {$px + $pmos_width - 0.325}]
    lappend columns [list $px $input_x $output_x]
    set p [mos $nmos nfet_01v8 [expr {$px + ($pmos_width - $nmos_width) / 2}] $n_y]
    dict set nmos_pins $nmos $p
    hwire metal1 [dict get $p g] $input_x [centre $p] 0.23
    drop $input $input_x [dict get $p g] metal1
    drop $output $output_x [mid $p] metal1
    via1 [dict get $p s] [mid $p]
    incr i
}
set n_y1 [expr {[dict get $p top] + $ring_margin + $ring_width}]

# pull-down sources up to the ring on metal2
dict for {name p} $nmos_pins {
    set top_y [expr {$n_y1 - $ring_width / 2}]
    vwire metal2 [dict get $p s] [mid $p] $top_y
    via1 [dict get $p s] $top_y
}

ring p 0 0 $n_x1 $n_y1
drop vss $ring_x [expr {$n_y1 - $ring_x}] metal1

# PMOS: pull-up halves, then the inverter pull-ups

set p_y0 [expr {$n_y1 + $region_gap}]
set py [expr {$p_y0 + $ring_width + $ring_margin}]
set ring_bottom [expr {$p_y0 + $ring_width / 2}]
set m1a [mos M1a pfet_01v8 $x0 $py M1]
set m1b [mos M1b pfet_01v8 [expr {[dict get $m1a right] + $finger_gap}] $py M1]
foreach {p side} [list $m1a s $m1b d] { vwire metal1 [dict get $p $side] $ring_bottom [dict get $p y1] 0.23 }
hwire metal1 [mid $m1a] [dict get $m1a d] [dict get $m1b s] 0.23
set strap_x [expr {([dict get $m1a d] + [dict get $m1b s]) / 2}]
drop delay $strap_x [mid $m1a] metal1
# the capacitor's gate drops in the same column
drop delay $strap_x [dict get $m4a g] metal1
hwire metal1 [dict get $m1a g] $request_x [centre $m1b] 0.23
drop disable_request $request_x [dict get $m1a g] metal1

set i 0
foreach inverter $inverters {
    lassign $inverter pmos nmos input output
    lassign [lindex $columns $i] px input_x output_x
    set p [mos $pmos pfet_01v8 $px $py]
    vwire metal1 [dict get $p s] $ring_bottom [dict get $p y1] 0.23
    hwire metal1 [dict get $p g] $input_x [centre $p] 0.23
    drop $input $input_x [dict get $p g] metal1
    drop $output $output_x [mid $p] metal1
    incr i
}

set p_y1 [expr {[dict get $m1a top] + $ring_margin + $ring_width}]
rect nwell -0.2 [expr {$p_y0 - 0.2}] [expr {$n_x1 + 0.2}] [expr {$p_y1 + 0.2}]
ring n 0 $p_y0 $n_x1 $p_y1
drop vdd [expr {$n_x1 - $ring_x}] $ring_bottom metal1

# buses down from the top, each port's bus across the whole block

set bus_y [dict create]
set i 0
foreach net [lreverse $buses] {
    dict set bus_y $net [expr {$p_y1 - 0.6 - $i * $bus_pitch}]
    incr i
}
draw_buses $bus_y $ports
foreach net $ports { hwire metal4 [dict get $bus_y $net] 0.25 [expr {$n_x1 - 0.25}] 0.5 }

puts "mode_drivers layout: [llength $drops] drops"
finish_cell mode_drivers
quit -noprompt
