# device sizes, um: cell, finger width, length, and fingers where not set by a count below
set device(mirror)     {sky130_fd_pr__pfet_01v8 4 0.5}
set device(reference)  {sky130_fd_pr__nfet_01v8 4 2}
set device(switch)     {sky130_fd_pr__pfet_01v8 2 0.25}
set device(pullup)     {sky130_fd_pr__pfet_01v8 1 0.15 1}
set device(ready_p)    {sky130_fd_pr__pfet_01v8 4 0.15 1}
set device(shunt)      {sky130_fd_pr__nfet_01v8 4 0.15 4}
set device(leak)       {sky130_fd_pr__nfet_01v8 0.42 2 1}
set device(boost)      {sky130_fd_pr__nfet_01v8 4 0.5 1}
set device(comparator) {sky130_fd_pr__nfet_01v8 4.5 0.15 2}
set device(ready_n)    {sky130_fd_pr__nfet_01v8 0.5 0.15 1}
set resistor(shift_main) {sky130_fd_pr__res_high_po_0p69 0.69 2.07}
set resistor(sink_main)  {sky130_fd_pr__res_high_po_0p69 0.69 10.8}
set resistor(shift_drv)  {sky130_fd_pr__res_high_po_0p69 0.69 6}
set resistor(sink_drv)   {sky130_fd_pr__res_high_po_0p69 0.69 26}

# mirror units of two fingers for each drain, and switch fingers for each output
set units {diode_drain 20 mirror_drv 70 mirror_main 119 mirror_aux 10 bias_low 14 hysteresis 4}
set mirror_rows 3
set switches {
    diode_drain pmos_gate vss
    mirror_drv ib_drv en_b
    mirror_main ib_main en_b
    mirror_aux ib_aux aux_off
}
set reference {reference_drain reference_drain iref reference_drain reference_drain}
set gap 0.6
set left 2.6

source [file join [file dirname [file normalize [info script]]] common.tcl]
begin_cell igd_bias

proc row {names kinds left rail} {
    global device dev gap
    foreach name $names kind $kinds {
        lassign $device($kind) cell w l fingers
        set dev($name) [device $name $cell $w $l $fingers $left $rail]
        set left [expr {[lindex [dict get $dev($name) edges] 1] + $gap}]
    }
    return [expr {$left - $gap}]
}

proc top {names} {
    global dev
    set y -1e9
    foreach name $names {
        set y [expr {max($y, [dict get $dev($name) y] + [dict get $dev($name) hy])}]
    }
    return $y
}

# nfet row on the vss rail: the reference pair as units with M1 in the middle, then the rest
lassign $device(reference) cell w l
set dev(reference) [unit_row reference $cell $w $l [llength $reference] $left 0]
set nfets {leak shunt boost_gate boost_enable comparator ready_n wait_n}
set n_right [row $nfets {leak shunt boost boost comparator ready_n ready_n} \
    [expr {[lindex [dict get $dev(reference) edges] 1] + $gap}] 0]

# big channel
# The nfet row lands on the lower tracks and the pfet row on the upper ones, so that no two stubs
# meet, and a met4 link joins the two tracks of a net that both rows use.
set lower_nets {iref reference_drain pmos_gate en bias_wait boost_stack bias_low vb_drv bias_ready vb_main}
set upper_nets {vss pmos_gate en en_b aux_off ib_drv ib_main ib_aux bias_low bias_ready bias_wait hysteresis}
set lower_y [expr {max([top $nfets], [dict get $dev(reference) y] + [dict get $dev(reference) hy]) + 1.0}]
set upper_y [expr {$lower_y + [llength $lower_nets] * 0.8}]
set p_rail [expr {$upper_y + ([llength $upper_nets] - 1) * 0.8 + 1.2}]

# pfet row on the vdd rail: pull-ups, switches and the comparator's pfets
set pullups {pullup_drv pullup_main pullup_aux}
set comparator_p {pullup_low hysteresis_gate ready_p wait_p}
set x [expr {[row $pullups {pullup pullup pullup} $left $p_rail] + $gap}]
lassign $device(switch) cell w l
foreach {source drain gate} $switches {
    set dev($source) [device switch_$source $cell $w $l [dict get $units $source] $x $p_rail]
    set x [expr {[lindex [dict get $dev($source) edges] 1] + $gap}]
}
set switch_right [expr {$x - $gap}]
set p_right [row $comparator_p {pullup pullup ready_p pullup} $x $p_rail]
set switch_nets [lmap {source drain gate} $switches {set source}]
set pfets [concat $pullups $switch_nets $comparator_p]
set switch_y [expr {[top $pfets] + 1.0}]

# mirror array: rows of units in a point-symmetric order, each row with its tracks above
# The first half spreads each group evenly and the second repeats it backwards, so that every
# group's centroid is the array's centre; the group with an odd count takes the centre unit.
set keys {}
foreach {net count} $units {
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend keys [list [expr {($k + 0.5) / ($count / 2)}] $net]
    }
    if {$count % 2} {
        set centre $net
    }
}
set half [lmap key [lsort -real -index 0 $keys] {lindex $key 1}]
set order [concat $half $centre [lreverse $half]]
set per_row [expr {[llength $order] / $mirror_rows}]

set mirror_nets [list pmos_gate {*}[dict keys $units]]
set rail [expr {$switch_y + ([llength $switch_nets] - 1) * 0.8 + 1.2}]
set array_rails {}
set array_tracks {}
lassign $device(mirror) cell w l
for {set r 0} {$r < $mirror_rows} {incr r} {
    set row [unit_row mirror_$r $cell $w $l $per_row $left $rail]
    lappend array_rails $rail
    set array_right [lindex [dict get $row edges] 1]
    set columns_right [expr {$array_right + 1.0 + ([llength $mirror_nets] - 1) * 1.4 + 0.5}]
    set tracks [channel $mirror_nets [expr {[dict get $row y] + [dict get $row hy] + 1.0}] $left $columns_right]
    lappend array_tracks $tracks
    set y [dict get $row y]
    set h [dict get $row h]
    foreach x [dict get $row drains] net [lrange $order [expr {$r * $per_row}] [expr {($r + 1) * $per_row - 1}]] {
        stripe_to $x $y $h [dict get $tracks $net]
    }
    foreach x [dict get $row gates] {
        drop $x [dict get $row gate_y] [dict get $tracks pmos_gate]
    }
    set rail [expr {[dict get $tracks [lindex $mirror_nets end]] + 1.2}]
}

# tracks below the array
set right [expr {max($p_right, $n_right, $columns_right + 12.0)}]
set lower [channel $lower_nets $lower_y 0 $right]
set upper [channel $upper_nets $upper_y 0 $right]
set switch [channel $switch_nets $switch_y $left [expr {max($columns_right, $switch_right + 0.5)}]]

# met4 columns beyond the array join each mirror net's tracks, down to the switch channel or to
# the upper tracks of the big channel
set x [expr {$array_right + 1.0}]
foreach net $mirror_nets {
    set ys [lmap tracks $array_tracks {dict get $tracks $net}]
    lappend ys [expr {$net in $switch_nets ? [dict get $switch $net] : [dict get $upper $net]}]
    column $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] $ys
    set x [expr {$x + 1.4}]
}

# links between the upper and lower tracks
set x 3.0
foreach net {pmos_gate en bias_wait bias_low bias_ready} {
    set ys [list [dict get $lower $net] [dict get $upper $net]]
    column $x [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys 1] + 0.3}] $ys
    set x [expr {$x + 1.4}]
}

# nfet wiring
set d $dev(reference)
foreach x [dict get $d drains] net $reference {
    stripe_to $x [dict get $d y] [dict get $d h] [dict get $lower $net]
}
foreach x [dict get $d gates] {
    drop $x [dict get $d gate_y] [dict get $lower iref]
}
device_tie $dev(leak) 0
device_stripe $dev(leak) 1 [dict get $lower pmos_gate]
device_gate $dev(leak) left [dict get $lower iref]
foreach i {0 2 4} {
    device_stripe $dev(shunt) $i [dict get $lower reference_drain]
}
foreach i {1 3} {
    device_stripe $dev(shunt) $i [dict get $lower pmos_gate]
}
device_gate $dev(shunt) left [dict get $lower en]
device_stripe $dev(boost_gate) 0 [dict get $lower boost_stack]
device_stripe $dev(boost_gate) 1 [dict get $lower pmos_gate]
device_gate $dev(boost_gate) left [dict get $lower bias_wait]
device_tie $dev(boost_enable) 0
device_stripe $dev(boost_enable) 1 [dict get $lower boost_stack]
device_gate $dev(boost_enable) left [dict get $lower en]
device_tie $dev(comparator) 0
device_tie $dev(comparator) 2
device_stripe $dev(comparator) 1 [dict get $lower bias_low]
device_gate $dev(comparator) left [dict get $lower vb_drv]
foreach name {ready_n wait_n} net {bias_ready bias_wait} gate {bias_low bias_ready} {
    device_tie $dev($name) 0
    device_stripe $dev($name) 1 [dict get $lower $net]
    device_gate $dev($name) left [dict get $lower $gate]
}

# pfet wiring, in one well
foreach name $pullups net {mirror_drv mirror_main mirror_aux} {
    device_tie $dev($name) 0
    device_stripe $dev($name) 1 [dict get $switch $net]
    device_gate $dev($name) left [dict get $upper en]
}
foreach {source drain gate} $switches {
    set d $dev($source)
    for {set i 0} {$i < [llength [dict get $d stripes]]} {incr i} {
        device_stripe $d $i [expr {$i % 2 ? [dict get $upper $drain] : [dict get $switch $source]}]
    }
    device_gate $d left [dict get $upper $gate]
}
device_tie $dev(pullup_low) 0
device_stripe $dev(pullup_low) 1 [dict get $upper bias_low]
device_gate $dev(pullup_low) left [dict get $upper en]
device_stripe $dev(hysteresis_gate) 0 [dict get $upper hysteresis]
device_stripe $dev(hysteresis_gate) 1 [dict get $upper bias_low]
device_gate $dev(hysteresis_gate) left [dict get $upper bias_ready]
foreach name {ready_p wait_p} net {bias_ready bias_wait} gate {bias_low bias_ready} {
    device_tie $dev($name) 0
    device_stripe $dev($name) 1 [dict get $upper $net]
    device_gate $dev($name) left [dict get $upper $gate]
}
set first [lindex $pfets 0]
set last [lindex $pfets end]
rect nwell [expr {[dict get $dev($first) x] - [dict get $dev($first) hx] - 0.265}] [expr {$p_rail - 0.265}] \
    [expr {[dict get $dev($last) x] + [dict get $dev($last) hx] + 0.265}] [expr {[top $pfets] + 0.265}]

# level-shift and sink resistors beside the array, one stack for each output
# Each stack rises from its output head through the shift resistor to the bias node and on
# through the sink to vss, and each node goes down on met4 to its track.
set x [expr {$columns_right + 2.5}]
set base [lindex $array_rails 0]
foreach output {drv main} {
    lassign $resistor(shift_$output) cell w l
    set shift_half [lindex [half_size $cell w $w l $l lmin [expr {min($l, 0.5)}]] 1]
    set y [expr {$base + $shift_half}]
    lassign [place_resistor shift_$output shift_$output $x $y] hx hy shift_top shift_bottom
    lassign $resistor(sink_$output) cell w l
    set y [expr {$y + $hy + [lindex [half_size $cell w $w l $l lmin [expr {min($l, 0.5)}]] 1]}]
    lassign [place_resistor sink_$output sink_$output $x $y] hx hy sink_top sink_bottom

    lassign $shift_bottom x1 y1 x2 y2
    stack $x1 $y1 $x2 $y2 metal1 metal4
    set track [dict get $upper ib_$output]
    column $x [expr {$track - 0.3}] $y2 [list $track]

    set node_bottom [lindex $shift_top 3]
    set node_top [lindex $sink_bottom 1]
    rect metal1 $x1 $node_bottom $x2 $node_top
    stack $x1 $node_bottom $x2 $node_top metal1 metal4
    set track [dict get $lower vb_$output]
    rect metal4 $x $node_bottom [expr {$x + 1.7}] $node_top
    column [expr {$x + 1.3}] [expr {$track - 0.3}] $node_top [list $track]

    lassign $sink_top x1 y1 x2 y2
    stack $x1 $y1 $x2 $y2 metal1 metal4
    set track [dict get $upper vss]
    rect metal4 [expr {$x - 1.7}] $y1 $x $y2
    column [expr {$x - 1.3}] [expr {$track - 0.3}] $y2 [list $track]
    set x [expr {$x + 4.2}]
}

# supply rails and columns at the left edge
rect metal1 0 -0.16 $n_right 0.16
foreach y [concat $p_rail $array_rails] right [concat $p_right [lrepeat $mirror_rows $array_right]] {
    rect metal1 0 [expr {$y - 0.16}] $right [expr {$y + 0.16}]
    stack 1.2 [expr {$y - 0.25}] 2.0 [expr {$y + 0.25}] metal1 metal4
}
rect metal4 1.2 [expr {$p_rail - 0.25}] 2.0 [expr {[lindex $array_rails end] + 0.25}]
stack 0 -0.25 0.8 0.25 metal1 metal4
column 0.4 -0.25 [expr {[dict get $upper vss] + 0.3}] [list [dict get $upper vss]]

# ports
set y [lindex $array_rails end]
label_at vdd metal1 0 [expr {$y - 0.16}] 1.0 [expr {$y + 0.16}]
label_at vss metal4 0 0 0.8 1.0
foreach net {iref vb_drv vb_main} {
    set y [dict get $lower $net]
    label_at $net metal3 0 [expr {$y - 0.23}] 1.0 [expr {$y + 0.23}]
}
foreach net {ib_drv ib_main ib_aux en_b aux_off en bias_ready} {
    set y [dict get $upper $net]
    label_at $net metal3 0 [expr {$y - 0.23}] 1.0 [expr {$y + 0.23}]
}

write_cell igd_bias
