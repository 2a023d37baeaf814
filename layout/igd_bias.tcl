# device sizes, um: cell, finger width, length, and fingers where not set by a count below
set device(mirror)     {sky130_fd_pr__pfet_01v8 4 0.5}
set device(reference)  {sky130_fd_pr__nfet_01v8 4 2}
set device(switch)     {sky130_fd_pr__pfet_01v8 2 0.25}
set device(pullup)     {sky130_fd_pr__pfet_01v8 1 0.15 1}
set device(ready_p)    {sky130_fd_pr__pfet_01v8 4 0.15 1}
# M12's single 16 um finger is drawn as four of 4 um, which LVS merges back into one device.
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
set units {diode_drain 20 mirror_drv 70 mirror_main 119 mirror_aux 10 bias_low 8 hysteresis 4}
set comparator_units {bias_low hysteresis}
set mirror_rows 3
set switches {
    diode_drain pmos_gate vss
    mirror_drv ib_drv en_b
    mirror_main ib_main en_b
    mirror_aux ib_aux aux_off
}
set reference {reference_drain reference_drain iref reference_drain reference_drain}
set gap 0.6

# room at the left edge for the vss and vdd columns
set left 2.6

source [file join [file dirname [file normalize [info script]]] common.tcl]
begin_cell igd_bias

# bottom row: the reference pair as units with M1 in the middle and the other nfets on the vss
# rail, then the pull-ups and the comparator's pfets on a vdd rail of their own
lassign $device(reference) cell w l
set dev(reference) [unit_row reference $cell $w $l [llength $reference] $left 0]
set nfets {leak shunt boost_gate boost_enable comparator ready_n wait_n}
set n_right [device_row $nfets {leak shunt boost boost comparator ready_n ready_n} \
    [expr {[lindex [dict get $dev(reference) edges] 1] + $gap}] 0]
set pfets {pullup_drv pullup_main pullup_aux pullup_low hysteresis_gate ready_p wait_p}
set p_left [expr {$n_right + 2.0}]
set p_right [device_row $pfets {pullup pullup pullup pullup pullup ready_p pullup} [expr {$p_left + 1.0}] 0]
well $pfets

# tracks over the bottom row, and the switch row above them
# The bottom row lands on the lower tracks and the switch row on the upper ones, so that no two
# stubs meet. The mirror's met4 columns join the tracks of a net that both use.
set lower_nets {iref reference_drain pmos_gate en bias_wait boost_stack bias_low vb_drv bias_ready vb_main
    mirror_drv mirror_main mirror_aux hysteresis vdd}
set upper_nets {vss pmos_gate en_b aux_off ib_drv ib_main ib_aux}
set lower_y [expr {max([devices_top [concat $nfets $pfets]], [dict get $dev(reference) y] + [dict get $dev(reference) hy]) + 1.0}]
set upper_y [expr {$lower_y + [llength $lower_nets] * 0.8}]
set s_rail [expr {$upper_y + ([llength $upper_nets] - 1) * 0.8 + 1.2}]
set x $left
lassign $device(switch) cell w l
foreach {source drain gate} $switches {
    set dev($source) [device switch_$source $cell $w $l [dict get $units $source] $x $s_rail]
    set x [expr {[lindex [dict get $dev($source) edges] 1] + $gap}]
}
set switch_right [expr {$x - $gap}]
set switch_nets [lmap {source drain gate} $switches {set source}]
set switch_y [expr {[devices_top $switch_nets] + 1.0}]
set switch [channel $switch_nets $switch_y]

# mirror array: rows of units in a point-symmetric order, each row with its nets' tracks above
# The first half spreads each group evenly and the second repeats it backwards, so that every
# group's centroid is the array's centre, and the group with an odd count takes the centre unit.
# The comparator's groups come last in the first half, which puts them beside the centre unit in
# the middle row, on short tracks that switch quickly at start-up.
set keys {}
foreach {net count} $units {
    set offset [expr {$net in $comparator_units ? 1 : 0}]
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend keys [list [expr {$offset + ($k + 0.5) / ($count / 2)}] $net]
    }
    if {$count % 2} {
        set centre $net
    }
}
set half [lmap key [lsort -real -index 0 $keys] {lindex $key 1}]
set order [concat $half $centre [lreverse $half]]
if {[llength $order] % $mirror_rows} {
    error "[llength $order] mirror units do not fill $mirror_rows equal rows"
}
set per_row [expr {[llength $order] / $mirror_rows}]

set mirror_nets [list pmos_gate {*}[dict keys $units]]
set rail [expr {[dict get $switch [lindex $switch_nets end]] + 1.2}]
set array_rails {}
set array_tracks {}
lassign $device(mirror) cell w l
for {set r 0} {$r < $mirror_rows} {incr r} {
    set row [unit_row mirror_$r $cell $w $l $per_row $left $rail]
    lappend array_rails $rail
    set array_right [lindex [dict get $row edges] 1]
    set row_order [lrange $order [expr {$r * $per_row}] [expr {($r + 1) * $per_row - 1}]]
    set row_nets [lmap net $mirror_nets {expr {$net eq "pmos_gate" || $net in $row_order ? $net : [continue]}}]
    set tracks [channel $row_nets [expr {[dict get $row y] + [dict get $row hy] + 1.0}]]
    lappend array_tracks $tracks
    foreach x [dict get $row drains] net $row_order {
        stripe_to $x [dict get $row y] [dict get $row h] [dict get $tracks $net]
    }
    drop [dict get $row gate] [dict get $row gate_y] [dict get $tracks pmos_gate]
    set rail [expr {[dict get $tracks [lindex $row_nets end]] + 1.2}]
}

set lower [channel $lower_nets $lower_y]
set upper [channel $upper_nets $upper_y]

# met4 columns over the array join each mirror net's tracks in every channel that has it, the
# comparator's at the centre and the others at the array's end
set x [expr {$array_right - 1.2}]
set centre_x [expr {($left + $array_right) / 2.0 - 0.7}]
foreach net $mirror_nets {
    set ys {}
    foreach tracks [concat $array_tracks [list $switch $lower $upper]] {
        if {[dict exists $tracks $net]} {
            lappend ys [dict get $tracks $net]
        }
    }
    if {$net in $comparator_units} {
        set at [expr {$centre_x + 1.4 * [lsearch $comparator_units $net]}]
    } else {
        set at $x
        set x [expr {$x - 1.4}]
    }
    column $at [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] $ys
}

# bottom row wiring
set d $dev(reference)
foreach x [dict get $d drains] net $reference {
    stripe_to $x [dict get $d y] [dict get $d h] [dict get $lower $net]
}
drop [dict get $d gate] [dict get $d gate_y] [dict get $lower iref]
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
foreach name {pullup_drv pullup_main pullup_aux pullup_low ready_n wait_n ready_p wait_p} \
        net {mirror_drv mirror_main mirror_aux bias_low bias_ready bias_wait bias_ready bias_wait} \
        gate {en en en en bias_low bias_ready bias_low bias_ready} {
    device_tie $dev($name) 0
    device_stripe $dev($name) 1 [dict get $lower $net]
    device_gate $dev($name) left [dict get $lower $gate]
}
device_stripe $dev(hysteresis_gate) 0 [dict get $lower hysteresis]
device_stripe $dev(hysteresis_gate) 1 [dict get $lower bias_low]
device_gate $dev(hysteresis_gate) left [dict get $lower bias_ready]

# switch row wiring: sources up to the switch channel, drains down to the upper tracks
foreach {source drain gate} $switches {
    set d $dev($source)
    for {set i 0} {$i < [llength [dict get $d stripes]]} {incr i} {
        device_stripe $d $i [expr {$i % 2 ? [dict get $upper $drain] : [dict get $switch $source]}]
    }
    device_gate $d left [dict get $upper $gate]
}
well $switch_nets

# level-shift and sink resistors beyond the switch row, one stack for each output
# Each stack rises from its output head through the shift resistor to the bias node and on
# through the sink to vss, and each node goes down on met4 to its track.
set x [expr {max($array_right, $switch_right) + 3.0}]
foreach output {drv main} {
    lassign $resistor(shift_$output) cell w l
    set y [expr {$s_rail + [lindex [half_size $cell w $w l $l lmin [expr {min($l, 0.5)}]] 1]}]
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

# supply rails, the vss column at the left edge and the vdd column beside it
rect metal1 0 -0.16 $n_right 0.16
rect metal1 $p_left -0.16 $p_right 0.16
via via1 [expr {$p_left + 0.37}] -0.13 [expr {$p_left + 0.63}] 0.13
drop [expr {$p_left + 0.5}] 0 [dict get $lower vdd]
foreach y [concat $s_rail $array_rails] rail_right [concat $switch_right [lrepeat $mirror_rows $array_right]] {
    rect metal1 0 [expr {$y - 0.16}] $rail_right [expr {$y + 0.16}]
    stack 1.2 [expr {$y - 0.25}] 2.0 [expr {$y + 0.25}] metal1 metal4
}
column 1.6 [expr {[dict get $lower vdd] - 0.3}] [expr {[lindex $array_rails end] + 0.25}] [list [dict get $lower vdd]]
stack 0 -0.25 0.8 0.25 metal1 metal4
column 0.4 -0.25 [expr {[dict get $upper vss] + 0.3}] [list [dict get $upper vss]]

# ports
set y [lindex $array_rails end]
label_at vdd metal1 0 [expr {$y - 0.16}] 1.0 [expr {$y + 0.16}]
label_at vss metal4 0 0 0.8 1.0
foreach net {iref vb_drv vb_main en bias_ready} {
    set y [dict get $lower $net]
    reach $y 0.4
    label_at $net metal3 0 [expr {$y - 0.23}] 1.0 [expr {$y + 0.23}]
}
foreach net {ib_drv ib_main ib_aux en_b aux_off} {
    set y [dict get $upper $net]
    reach $y 0.4
    label_at $net metal3 0 [expr {$y - 0.23}] 1.0 [expr {$y + 0.23}]
}
draw_tracks

write_cell igd_bias
