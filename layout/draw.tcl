# drawing procedures that every block script sources; lengths in um

# a block's script sets size (W L nf of each device), ring_width and finger_gap before drawing
proc start_cell {name} {
    global cells drops risers finger_count
    drc off
    load $name -force
    set cells [dict create]
    set drops {}
    set risers {}
    set finger_count [dict create]
}

# geometry in um, snapped to the 5 nm grid
proc g {v} { return [format %.3f [expr {round($v * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.32}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    set h [expr {$width / 2}]
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.32}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    set h [expr {$width / 2}]
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

proc square {layer x y side} {
    set h [expr {$side / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}]
    square metal3 $x $y 0.34
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.38
    square metal4 $x $y 0.34
    square via3 $x $y 0.32
}

# a drop runs on metal3 from a metal1 or metal2 point to its net's bus
proc drop {net x y {from metal2}} {
    global drops
    if {$from eq "metal1"} { via1 $x $y }
    via2 $x $y
    lappend drops [list $net $x $y]
}

# a metal3 column joining one net's metal2 tracks in several rows
proc riser {net x ys} {
    global risers
    foreach y $ys { via2 $x $y }
    set ys [lsort -real $ys]
    vwire metal3 $x [lindex $ys 0] [lindex $ys end] 0.3
    lappend risers [list $net $x]
}

# place a generated device with its bounding box's lower left at x y
proc device {name gencell parameters x y} {
    global cells
    set key [list $gencell $parameters]
    box 0um 0um 0um 0um
    if {[dict exists $cells $key]} {
        getcell [dict get $cells $key]
        identify $name
    } else {
        magic::gencell sky130::$gencell $name {*}$parameters
        dict set cells $key [instance list celldef $name]
    }
    return [place_at $name $x $y]
}

# move an instance so that its bounding box's lower left sits at x y; a relative move, because move
# to takes the box in other units than select bbox gives, which misplaces a cell whose outline does
# not start at the origin (the MIM array)
proc place_at {name x y} {
    select cell $name
    lassign [select bbox] x1 y1
    set dx [g [expr {$x - $x1 / 200.0}]]
    set dy [g [expr {$y - $y1 / 200.0}]]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
    return [bounds $name]
}

proc bounds {name} {
    select cell $name
    set b {}
    foreach v [select bbox] { lappend b [expr {$v / 200.0}] }
    select clear
    return $b
}

# terminal points of a one-finger MOS drawn with guard 0 and its gate contact on top
proc mid {p} { return [expr {([dict get $p y1] + [dict get $p y2]) / 2}] }

proc mos_pins {kind b} {
    lassign $b x1 y1 x2 y2
    if {$kind eq "p"} {
        lassign {0.325 0.31 0.81 0.18 0.49} inset bottom top strap strap_inset
    } else {
        lassign {0.145 0.13 0.57 0.165 0.31} inset bottom top strap strap_inset
    }
    return [dict create s [expr {$x1 + $inset}] d [expr {$x2 - $inset}] \
        y1 [expr {$y1 + $bottom}] y2 [expr {$y2 - $top + $bottom}] \
        g [expr {$y2 - $strap}] gx1 [expr {$x1 + $strap_inset}] gx2 [expr {$x2 - $strap_inset}] \
        top $y2 bottom $y1 left $x1 right $x2]
}

proc mos {name model x y {sized ""}} {
    global size
    if {$sized eq ""} { set sized $name }
    lassign [dict get $size $sized] w l nf
    set kind [string index $model 0]
    set b [device $name sky130_fd_pr__$model \
        [list w [expr {double($w) / $nf}] l $l nf 1 guard 0 topc 1 botc 0 full_metal 1] $x $y]
    return [mos_pins $kind $b]
}

# one finger, drawn once, to learn its width
proc finger_width {model sized} {
    global size
    lassign [dict get $size $sized] w l nf
    set b [device ${sized}_probe sky130_fd_pr__$model \
        [list w [expr {double($w) / $nf}] l $l nf 1 guard 0 topc 1 botc 0 full_metal 1] 0 0]
    select cell ${sized}_probe
    delete
    return [expr {[lindex $b 2] - [lindex $b 0]}]
}

# tap strip of diffusion, local interconnect and metal1
proc tap {type x1 y1 x2 y2} {
    if {$type eq "n"} { lassign {nsd nsc} diffusion contact } else { lassign {psd psc} diffusion contact }
    rect $diffusion $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set cx1 [expr {$x1 + 0.215}]; set cy1 [expr {$y1 + 0.215}]
    set cx2 [expr {$x2 - 0.215}]; set cy2 [expr {$y2 - 0.215}]
    rect $contact $cx1 $cy1 $cx2 $cy2
    rect mcon $cx1 $cy1 $cx2 $cy2
}

proc ring {type x1 y1 x2 y2} {
    global ring_width
    set w $ring_width
    tap $type $x1 $y1 $x2 [expr {$y1 + $w}]
    tap $type $x1 [expr {$y2 - $w}] $x2 $y2
    tap $type $x1 $y1 [expr {$x1 + $w}] $y2
    tap $type [expr {$x2 - $w}] $y1 $x2 $y2
}

# finger order: half of every device's fingers, its mirror image, odd fingers in the middle
proc interdigitate {counts} {
    set half {}
    set middle {}
    set left [dict create]
    dict for {name n} $counts {
        dict set left $name [expr {$n / 2}]
        if {$n % 2} { lappend middle $name }
    }
    set more 1
    while {$more} {
        set more 0
        dict for {name n} $left {
            if {$n > 0} {
                lappend half $name
                dict set left $name [expr {$n - 1}]
                set more 1
            }
        }
    }
    return [concat $half $middle [lreverse $half]]
}

# a row of fingers from x, each drawn at the size of the device that sized gives for its name
# (the name itself when sized has none); returns the pins of each finger and the x after the row
proc place_fingers {model x y names sized} {
    global finger_gap finger_count
    set pins {}
    set xi $x
    foreach name $names {
        set device [expr {[dict exists $sized $name] ? [dict get $sized $name] : $name}]
        dict incr finger_count $name
        set p [mos ${name}_[dict get $finger_count $name] $model $xi $y $device]
        lappend pins [list $name $p]
        set xi [expr {[dict get $p right] + $finger_gap}]
    }
    return [list $pins $xi]
}

# a row of matched fingers with a dummy at either end; each track is a metal2 net across the row
proc finger_row {prefix model x y order nets tracks gate} {
    global size finger_gap finger_count
    set fingers [concat ${prefix}_dummy $order ${prefix}_dummy]
    lassign [place_fingers $model $x $y $fingers [dict create ${prefix}_dummy [lindex $order 0]]] pins xi
    set p [lindex $pins 0 1]
    set y1 [dict get $p y1]
    set y2 [dict get $p y2]
    set n [llength $tracks]
    set pitch [expr {min(1.5, ($y2 - $y1 - 0.8) / ($n - 1))}]
    if {$pitch < 0.5} { error "$prefix: fingers too narrow for $n tracks" }
    set track_y [dict create]
    set i 0
    foreach net $tracks {
        dict set track_y $net [expr {$y2 - 0.4 - $i * $pitch}]
        incr i
    }
    set row_x1 [dict get [lindex $pins 0 1] s]
    set row_x2 [dict get [lindex $pins end 1] d]
    dict for {net ty} $track_y { hwire metal2 $ty $row_x1 $row_x2 }

    # gates join on a bar above the fingers; dummies go to the top track instead
    set bar_y [expr {[dict get $p top] + 0.5}]
    hwire metal1 $bar_y [expr {$x - 1.0}] [expr {$xi + 0.5}]
    foreach item $pins {
        lassign $item name p
        set gy [dict get $p g]
        set gx [expr {([dict get $p gx1] + [dict get $p gx2]) / 2}]
        if {$name eq "${prefix}_dummy"} {
            set top_y [dict get $track_y [lindex $tracks 0]]
            via1 $gx $gy
            vwire metal2 $gx $gy $top_y
            foreach side {s d} { via1 [dict get $p $side] $top_y }
        } else {
            vwire metal1 $gx $gy $bar_y 0.23
            lassign [dict get $nets $name] source drain
            via1 [dict get $p s] [dict get $track_y $source]
            via1 [dict get $p d] [dict get $track_y $drain]
        }
    }
    return [dict create track_y $track_y bar_y $bar_y x1 $x x2 $xi \
        y1 [dict get $p bottom] y2 [expr {$bar_y + 0.3}]]
}

# metal4 buses at the y of each net in bus_y, joined to every drop on metal3; ports labelled at
# the bus's left end
proc draw_buses {bus_y ports} {
    global drops risers

    # metal3 columns of different nets must stand apart
    set verticals [lsort -real -index 1 [concat [lmap d $drops {lrange $d 0 1}] $risers]]
    for {set i 1} {$i < [llength $verticals]} {incr i} {
        lassign [lindex $verticals [expr {$i - 1}]] net_a x_a
        lassign [lindex $verticals $i] net_b x_b
        if {$net_a ne $net_b && $x_b - $x_a < 0.64} {
            error "$net_a and $net_b meet at x = $x_b"
        }
    }

    set span [dict create]
    foreach d $drops {
        lassign $d net x y
        set by [dict get $bus_y $net]
        # a drop shorter than its two via pads is drawn as wide as the pads, to leave no notch
        vwire metal3 $x $y $by [expr {abs($y - $by) < 0.8 ? 0.38 : 0.3}]
        via3 $x $by
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }

    set index 1
    dict for {net by} $bus_y {
        lassign [dict get $span $net] a b
        hwire metal4 $by $a $b 0.5
        if {$net in $ports} {
            box [g [expr {$a - 0.25}]]um [g [expr {$by - 0.25}]]um [g [expr {$a + 0.25}]]um [g [expr {$by + 0.25}]]um
            label $net c metal4
            port make $index
            incr index
        }
    }
}

# the top cell's outline, then the .mag and the GDS
proc finish_cell {name} {
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    puts "$name layout: [format {%.2f x %.2f um} [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]"
    save $name
    gds write $name.gds
}
