set root [file dirname [file dirname [file normalize [info script]]]]

proc begin_cell {name} {
    load $name
    units internal
    snap internal
    drc off
}

proc write_cell {name} {
    global root
    select top cell
    file mkdir $root/build/gds
    gds write $root/build/gds/$name.gds
    quit -noprompt
}

proc um {value} {
    return [expr {int(round($value * 200))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc label_at {name layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $name c $layer
}

# a via stack centred on a rectangle, grown to the least size that its top via needs
proc stack {xa ya xb yb from to} {
    set size [expr {$to eq "metal5" ? 1.6 : 0.5}]
    set cx [expr {($xa + $xb) / 2.0}]
    set cy [expr {($ya + $yb) / 2.0}]
    set hw [expr {max(abs($xb - $xa), $size) / 2.0}]
    set hh [expr {max(abs($yb - $ya), $size) / 2.0}]
    set inset {via1 0.03 via2 0.04 via3 0.06 via4 0.13}
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    foreach layer [lrange $layers [lsearch $layers $from] [lsearch $layers $to]] {
        set d [expr {[dict exists $inset $layer] ? [dict get $inset $layer] : 0}]
        rect $layer [expr {$cx - $hw + $d}] [expr {$cy - $hh + $d}] [expr {$cx + $hw - $d}] [expr {$cy + $hh - $d}]
    }
}

# placement: the kit's cells are symmetric about their origin
proc place {name cell x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$cell $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[um $x] - ($x2 - $x1) / 2}] [expr {[um $y] - ($y2 - $y1) / 2}]
    select clear
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] fx1 fy1 fx2 fy2
    return [list [expr {$fx2 / 200.0}] [expr {$fy2 / 200.0}]]
}

proc half_size {cell args} {
    set half [place scratch $cell -500 -500 {*}$args]
    select cell scratch
    delete
    return $half
}

proc ring_half {cell w l fingers args} {
    return [half_size $cell w $w l $l nf $fingers {*}$args]
}

proc drawn_height {cell args} {
    box values 0 0 0 0
    magic::gencell sky130::$cell scratch {*}$args
    select cell scratch
    lassign [box values] x1 y1 x2 y2
    delete
    return [expr {($y2 - $y1) / 200.0}]
}

# a multi-finger unit with its own fingers wired
# Even stripes counted from the outer end are sources and odd ones drains, so that the p side is
# the mirror image of the n side. Drains get the upper met3 strap and sources the lower one, and
# each stripe's met2 runs under its own strap only, so that neighbouring stripes never face on met2.
# Sources tied to the guard ring also give the substrate its ground.
proc transistor {name kind fingers x y drain source {tie 0}} {
    global device pitch straps
    lassign $device($kind) cell w l
    set ring_metal [expr {$tie ? 100 : 0}]
    set ring [place $name $cell $x $y w $w l $l nf $fingers viagb $ring_metal viagt $ring_metal]
    lassign $ring hx hy
    set p $pitch($kind)
    set h [expr {$w / 2.0}]
    set first [expr {$x - $fingers * $p / 2.0}]
    set last [expr {$x + $fingers * $p / 2.0}]
    rect metal3 [expr {$first - 0.2}] [expr {$y + 0.2}] [expr {$last + 0.2}] [expr {$y + $h}]
    rect metal3 [expr {$first - 0.2}] [expr {$y - $h}] [expr {$last + 0.2}] [expr {$y - 0.2}]
    lappend straps [list $drain [expr {$first - 0.2}] [expr {$y + 0.2}] [expr {$last + 0.2}] [expr {$y + $h}]]
    lappend straps [list $source [expr {$first - 0.2}] [expr {$y - $h}] [expr {$last + 0.2}] [expr {$y - 0.2}]]
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$first + $i * $p}]
        set outer [expr {$x > 0 ? $fingers - $i : $i}]
        if {$outer % 2 == 0} {
            rect metal2 [expr {$xs - 0.13}] [expr {$y - $h}] [expr {$xs + 0.13}] [expr {$y - 0.2}]
            rect via1 [expr {$xs - 0.13}] [expr {$y - $h + 0.15}] [expr {$xs + 0.13}] [expr {$y - 0.25}]
            rect via2 [expr {$xs - 0.14}] [expr {$y - $h + 0.1}] [expr {$xs + 0.14}] [expr {$y - 0.3}]
            if {$tie} {
                rect metal2 [expr {$xs - 0.13}] [expr {$y - $hy}] [expr {$xs + 0.13}] [expr {$y - $h + 0.1}]
                rect metal1 [expr {$xs - 0.13}] [expr {$y - $hy - 0.16}] [expr {$xs + 0.13}] [expr {$y - $hy + 0.16}]
                rect metal2 [expr {$xs - 0.13}] [expr {$y - $hy - 0.16}] [expr {$xs + 0.13}] [expr {$y - $hy + 0.16}]
                rect via1 [expr {$xs - 0.13}] [expr {$y - $hy - 0.13}] [expr {$xs + 0.13}] [expr {$y - $hy + 0.13}]
            }
        } else {
            rect metal2 [expr {$xs - 0.13}] [expr {$y + 0.2}] [expr {$xs + 0.13}] [expr {$y + $h}]
            rect via1 [expr {$xs - 0.13}] [expr {$y + 0.25}] [expr {$xs + 0.13}] [expr {$y + $h - 0.15}]
            rect via2 [expr {$xs - 0.14}] [expr {$y + 0.3}] [expr {$xs + 0.14}] [expr {$y + $h - 0.1}]
        }
    }

    # gate bars above and below, joined by risers beyond the guard ring
    set reach [expr {$hx + 0.9}]
    foreach sign {1 -1} {
        set bar1 [expr {$y + $sign * ($h + 0.16)}]
        set bar2 [expr {$y + $sign * ($h + 0.39)}]
        rect metal1 [expr {$x - $reach - 0.05}] $bar1 [expr {$x + $reach + 0.05}] $bar2
        foreach end {1 -1} {
            set outer [expr {$x + $end * $reach}]
            set inner [expr {$x + $end * ($reach - 0.4)}]
            rect via1 $inner [expr {$y + $sign * ($h + 0.145)}] $outer [expr {$y + $sign * ($h + 0.405)}]
            rect metal2 $inner [expr {$y - $h - 0.45}] $outer [expr {$y + $h + 0.45}]
        }
    }
    return [list $hx $hy [expr {$x - $reach}] [expr {$x + $reach}] $first $last]
}

# a riser, given by its left edge, carried to a met3 line
proc riser_to {x1 y_from y_line} {
    set x2 [expr {$x1 + 0.4}]
    rect metal2 $x1 $y_from $x2 $y_line
    rect via2 [expr {$x1 - 0.02}] [expr {$y_line - 0.3}] [expr {$x2 + 0.02}] [expr {$y_line + 0.3}]
}

# met4 columns over a block, alternately on two nets, each through via3 to its own straps
proc columns {x1 x2 y1 y2 up_net up_end down_net down_end} {
    global straps
    set width 2.4
    set gap 0.8
    set count [expr {int(($x2 - $x1 + $gap) / ($width + $gap))}]
    set start [expr {($x1 + $x2) / 2.0 - ($count * ($width + $gap) - $gap) / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        set a [expr {$start + $k * ($width + $gap)}]
        set b [expr {$a + $width}]
        if {$k % 2 == 0} {
            set net $up_net
            rect metal4 $a $y1 $b $up_end
        } else {
            set net $down_net
            rect metal4 $a $down_end $b $y2
        }
        foreach strap $straps {
            lassign $strap strap_net sx1 sy1 sx2 sy2
            if {$strap_net ne $net} continue
            set vx1 [expr {max($a, $sx1) + 0.05}]
            set vx2 [expr {min($b, $sx2) - 0.05}]
            if {$vx2 - $vx1 < 0.32 || $sy1 < $y1 - 0.01 || $sy2 > $y2 + 0.01} continue
            rect via3 $vx1 [expr {$sy1 + 0.05}] $vx2 [expr {$sy2 - 0.05}]
        }
    }
}

proc resistor_terminals {x y w l} {
    set top [list [expr {$x - $w / 2.0 + 0.1}] [expr {$y + $l / 2.0 + 0.15}] \
        [expr {$x + $w / 2.0 - 0.1}] [expr {$y + $l / 2.0 + 1.95}]]
    set bottom [list [expr {$x - $w / 2.0 + 0.1}] [expr {$y - $l / 2.0 - 1.95}] \
        [expr {$x + $w / 2.0 - 0.1}] [expr {$y - $l / 2.0 - 0.15}]]
    return [list $top $bottom]
}

# The kit's generator will not draw res_generic_po under 1.65 um, a limit that no design rule
# sets, so a shorter one is given its own lmin.
proc place_resistor {name kind x y {parts 1}} {
    global resistor
    lassign $resistor($kind) cell w l
    set w [expr {$w / $parts}]
    lassign [place $name $cell $x $y w $w l $l lmin [expr {min($l, 0.5)}]] hx hy
    return [concat [list $hx $hy] [resistor_terminals $x $y $w $l]]
}

proc pad {box size} {
    lassign $box x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set half [expr {$size / 2.0}]
    return [list [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]]
}

# a resistor drawn across, centred at x y, with its ends to the left and right
# Returns its half sizes and the boxes of the left and right terminals.
proc across {name kind x y} {
    global resistor
    lassign $resistor($kind) cell w l
    box values 0 0 0 0
    magic::gencell sky130::$cell $name w $w l $l lmin [expr {min($l, 0.5)}]
    select cell $name
    clockwise 90
    lassign [box values] x1 y1 x2 y2
    move to [expr {[um $x] - ($x2 - $x1) / 2}] [expr {[um $y] - ($y2 - $y1) / 2}]
    select clear
    set terminals {}
    foreach sign {-1 1} {
        lappend terminals [list [expr {$x + $sign * ($l / 2.0 + ($sign < 0 ? 1.95 : 0.15))}] [expr {$y - $w / 2.0 + 0.1}] \
            [expr {$x + $sign * ($l / 2.0 + ($sign < 0 ? 0.15 : 1.95))}] [expr {$y + $w / 2.0 - 0.1}]]
    }
    return [concat [list [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]] $terminals]
}

# small devices on rails and met3 tracks, for the bias and enable cells

# Magic wants each metal to run on past a via at two opposite sides, so both metals are carried
# 0.06 um past it along the stub or bar that it sits on.
proc via {layer x1 y1 x2 y2 {along y}} {
    set below [dict get {via1 metal1 via2 metal2 via3 metal3} $layer]
    set above [dict get {via1 metal2 via2 metal3 via3 metal4} $layer]
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    set dx [expr {$along eq "x" ? 0.06 : 0}]
    set dy [expr {$along eq "y" ? 0.06 : 0}]
    foreach metal [list $below $above] {
        rect $metal [expr {$xa - $dx}] [expr {$ya - $dy}] [expr {$xb + $dx}] [expr {$yb + $dy}]
    }
    rect $layer $xa $ya $xb $yb
}

proc finger_pitch {cell l} {
    global finger_pitches
    if {![info exists finger_pitches($cell,$l)]} {
        set finger_pitches($cell,$l) [expr {[lindex [ring_half $cell 1 $l 4] 0] - [lindex [ring_half $cell 1 $l 2] 0]}]
    }
    return $finger_pitches($cell,$l)
}

# met3 tracks 0.8 um apart from y upward, one for each net, returned as a dict of heights
# Each track is drawn by draw_tracks, once its stubs and columns are placed, from the first of
# them to the last, so that no track runs on where nothing lands.
proc channel {nets y} {
    global spans
    set heights {}
    foreach net $nets {
        dict set heights $net $y
        set spans([format %.3f $y]) {}
        set y [expr {$y + 0.8}]
    }
    return $heights
}

proc reach {y x} {
    global spans
    lappend spans([format %.3f $y]) $x
}

proc draw_tracks {} {
    global spans
    foreach y [array names spans] {
        set xs $spans($y)
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {$y - 0.23}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [expr {$y + 0.23}]
    }
}

# a met2 stub from y_from to a track, with its via2
proc drop {x y_from y_track} {
    set end [expr {$y_track > $y_from ? $y_track + 0.14 : $y_track - 0.14}]
    rect metal2 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] $end
    via via2 [expr {$x - 0.14}] [expr {$y_track - 0.14}] [expr {$x + 0.14}] [expr {$y_track + 0.14}]
    reach $y_track $x
}

# a source or drain stripe carried to a track from its end nearer the track
proc stripe_to {x y h y_track} {
    set sign [expr {$y_track > $y ? 1 : -1}]
    set end [expr {$y + $sign * ($h - 0.06)}]
    set start [expr {$y + $sign * max($h - 0.38, 0.06 - $h)}]
    via via1 [expr {$x - 0.13}] $start [expr {$x + 0.13}] $end
    drop $x $start $y_track
}

# a source stripe tied from its lower end to the ring below it, whose met1 is the row's rail
proc tie {x y h hy} {
    set start [expr {$y - max($h - 0.38, 0.06 - $h)}]
    via via1 [expr {$x - 0.13}] [expr {$y - $h + 0.06}] [expr {$x + 0.13}] $start
    rect metal2 [expr {$x - 0.13}] [expr {$y - $hy - 0.19}] [expr {$x + 0.13}] $start
    via via1 [expr {$x - 0.13}] [expr {$y - $hy - 0.13}] [expr {$x + 0.13}] [expr {$y - $hy + 0.13}]
}

# met4 from y1 to y2 with a via3 onto each track it names
proc column {x y1 y2 tracks} {
    rect metal4 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    foreach y $tracks {
        via via3 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
        reach $y $x
    }
}

# a kit transistor whose ring sits on a met1 rail at y = rail, with gate bars above and below
# joined by met2 risers beyond the ring, from x = left on; returns its centre, half sizes,
# stripes, risers and outer edges
proc device {name cell w l fingers left rail} {
    set p [finger_pitch $cell $l]
    lassign [half_size $cell w $w l $l nf $fingers] hx hy
    set reach [expr {$hx + 0.9}]
    set x [expr {$left + $reach + 0.05}]
    set y [expr {$rail + $hy}]
    place $name $cell $x $y w $w l $l nf $fingers viagb 100
    set h [expr {$w / 2.0}]
    foreach sign {1 -1} {
        rect metal1 [expr {$x - $reach - 0.05}] [expr {$y + $sign * ($h + 0.16)}] \
            [expr {$x + $reach + 0.05}] [expr {$y + $sign * ($h + 0.39)}]
        foreach end {1 -1} {
            set outer [expr {$x + $end * $reach}]
            set inner [expr {$x + $end * ($reach - 0.4)}]
            via via1 $inner [expr {$y + $sign * ($h + 0.145)}] $outer [expr {$y + $sign * ($h + 0.405)}]
            rect metal2 $inner [expr {$y - $h - 0.45}] $outer [expr {$y + $h + 0.45}]
        }
    }
    set first [expr {$x - $fingers * $p / 2.0}]
    set stripes {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend stripes [expr {$first + $i * $p}]
    }
    return [dict create x $x y $y h $h hx $hx hy $hy stripes $stripes \
        risers [list [expr {$x - $reach + 0.2}] [expr {$x + $reach - 0.2}]] \
        edges [list [expr {$x - $reach - 0.05}] [expr {$x + $reach + 0.05}]]]
}

# devices of the table device(KIND) placed left to right on one rail, each stored in dev(NAME);
# returns the row's right edge
proc device_row {names kinds left rail} {
    global device dev gap
    foreach name $names kind $kinds {
        lassign $device($kind) cell w l fingers
        set dev($name) [device $name $cell $w $l $fingers $left $rail]
        set left [expr {[lindex [dict get $dev($name) edges] 1] + $gap}]
    }
    return [expr {$left - $gap}]
}

# the highest ring top of the named devices
proc devices_top {names} {
    global dev
    set y -1e9
    foreach name $names {
        set y [expr {max($y, [dict get $dev($name) y] + [dict get $dev($name) hy])}]
    }
    return $y
}

# one n-well over a row of pfets, which closes the gaps between their own wells
proc well {names} {
    global dev
    set first $dev([lindex $names 0])
    set last $dev([lindex $names end])
    rect nwell [expr {[dict get $first x] - [dict get $first hx] - 0.265}] \
        [expr {[dict get $first y] - [dict get $first hy] - 0.265}] \
        [expr {[dict get $last x] + [dict get $last hx] + 0.265}] [expr {[devices_top $names] + 0.265}]
}

proc device_stripe {device index y_track} {
    stripe_to [lindex [dict get $device stripes] $index] [dict get $device y] [dict get $device h] $y_track
}

proc device_tie {device index} {
    tie [lindex [dict get $device stripes] $index] [dict get $device y] [dict get $device h] [dict get $device hy]
}

proc device_gate {device side y_track} {
    drop [lindex [dict get $device risers] [expr {$side eq "left" ? 0 : 1}]] [dict get $device y] $y_track
}

# a row of two-finger units that share their sources, with a dummy finger at each end
# Each unit's middle stripe is its drain. The sources and both dummies go to the ring below, each
# dummy's gate through its own lower contact, and the gate bar over the units leaves upward over
# the source next to the last unit, where no drain rises.
proc unit_row {name cell w l units left rail} {
    set fingers [expr {2 * $units + 2}]
    set p [finger_pitch $cell $l]
    lassign [half_size $cell w $w l $l nf $fingers] hx hy
    set x [expr {$left + $hx}]
    set y [expr {$rail + $hy}]
    place $name $cell $x $y w $w l $l nf $fingers viagb 100
    set h [expr {$w / 2.0}]
    set first [expr {$x - $fingers * $p / 2.0}]
    set last [expr {$first + $fingers * $p}]
    set drains {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$first + $i * $p}]
        if {$i % 2 == 0 && $i > 0 && $i < $fingers} {
            lappend drains $xs
        } else {
            tie $xs $y $h $hy
        }
    }
    foreach xs [list $first $last] sign {1 -1} {
        set xg [expr {$xs + $sign * ($p / 2.0 + 0.1)}]
        rect metal1 [expr {$xs - 0.115}] [expr {$y - $h - 0.39}] [expr {$xs + 0.115}] [expr {$y - $h}]
        rect metal1 [expr {$xs - $sign * 0.115}] [expr {$y - $h - 0.39}] $xg [expr {$y - $h - 0.16}]
    }
    rect metal1 [expr {$first + $p + 0.1}] [expr {$y + $h + 0.16}] [expr {$last - $p - 0.1}] [expr {$y + $h + 0.39}]
    set gate [expr {$last - 3 * $p}]
    via via1 [expr {$gate - 0.13}] [expr {$y + $h + 0.145}] [expr {$gate + 0.13}] [expr {$y + $h + 0.405}] x
    return [dict create x $x y $y h $h hx $hx hy $hy drains $drains gate $gate gate_y [expr {$y + $h + 0.275}] \
        edges [list $left [expr {$x + $hx}]]]
}
