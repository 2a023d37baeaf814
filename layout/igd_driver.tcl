# device sizes, um
set device(driver)          {sky130_fd_pr__nfet_01v8 4.5 0.15 34}
set device(replica)         {sky130_fd_pr__nfet_01v8 4.5 0.15 4}
set device(replica_cascode) {sky130_fd_pr__nfet_g5v0d10v5 5 0.5 48}
set device(short)           {sky130_fd_pr__nfet_01v8 5 0.15 24}
set device(pull_up)         {sky130_fd_pr__pfet_01v8 4 0.15 4}
set device(ready_up)        {sky130_fd_pr__pfet_01v8 2 0.15 2}
set single(invert_up)       {sky130_fd_pr__pfet_01v8 1}
set single(invert_down)     {sky130_fd_pr__nfet_01v8 0.5}
set single(release)         {sky130_fd_pr__nfet_01v8 2}
set resistor(gate_shunt)    {sky130_fd_pr__res_high_po_1p41 1.41 4.28}
set resistor(drain_shunt)   {sky130_fd_pr__res_high_po_5p73 5.73 2.2}
set resistor(ct_feed)       {sky130_fd_pr__res_high_po_0p69 0.69 3.2}
set resistor(ct_damp)       {sky130_fd_pr__res_generic_po 1 1}
set resistor(release)       {sky130_fd_pr__res_high_po_0p35 0.35 5.5}
set resistor(feed)          {sky130_fd_pr__res_high_po_5p73 5.73 5 7}
set resistor(feed_damp)     {sky130_fd_pr__res_generic_po 2 1}
set mim(cross)              4.15
set mim(gate)               8
set mim(drain)              2.5
set mim(hold)               22
set mim(bank)               30

# A driver side peaks near 25 mA of drain current (ff, 6 dBm), so its drain and source paths are
# sized for 30 mA at the kit's rms limits at 90 C that igd_core.tcl uses, 6.1 mA/um on met1 and
# met2 and 14.9 mA/um on met3 and met4: the straps keep 2 um of met3 and are tapped every 3.2 um,
# the columns give a side 7.2 um of met4 to its drain bus and 4.8 um to vss, the drain buses are
# 3 um of met4 and the exits 4 um of met4 under met5, and the vss bus, which carries both sides,
# 4 um of met4. R3 carries both drains' mean current on 2 um met1 bars stacked up to met5.

source [file join [file dirname [file normalize [info script]]] common.tcl]
begin_cell igd_driver

proc box_of {x1 y1 x2 y2} {
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# a MIM of w x w centred at x y, its bottom-plate contact strip on the side of x that face gives
# Returns the boxes of the bottom plate (met3), the top plate's met4 and the strip (met4).
proc mim_at {name w x y face} {
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $w nx 1 ny 1
    if {$face < 0} {
        select cell $name
        sideways
        select clear
    }
    set a [expr {$w / 2.0}]
    return [list [box_of [expr {$x - $a - 0.93}] [expr {$y - $a - 0.2}] [expr {$x + $a + 0.93}] [expr {$y + $a + 0.2}]] \
        [box_of [expr {$x - $face * ($a + 0.535)}] [expr {$y - $a + 0.195}] [expr {$x + $face * ($a - 0.925)}] [expr {$y + $a - 0.195}]] \
        [box_of [expr {$x + $face * ($a + 0.43)}] [expr {$y - $a - 0.14}] [expr {$x + $face * ($a + 0.91)}] [expr {$y + $a + 0.14}]]]
}

# a one-finger device of the small logic, in its own guard ring with met1 on the ring's left side
# Returns the boxes of its left (source) and right (drain) stripes and of its upper and lower gate pads.
proc single_at {name kind x y} {
    global single
    lassign $single($kind) cell w
    place $name $cell $x $y w $w l 0.15 nf 1 viagl 100
    set a [expr {$w / 2.0}]
    foreach sign {1 -1} {
        rect metal1 [expr {$x - 0.145}] [expr {$y + $sign * ($a + 0.16)}] [expr {$x + 0.145}] [expr {$y + $sign * ($a + 0.5)}]
    }
    return [list [list [expr {$x - 0.335}] [expr {$y - $a}] [expr {$x - 0.105}] [expr {$y + $a}]] \
        [list [expr {$x + 0.105}] [expr {$y - $a}] [expr {$x + 0.335}] [expr {$y + $a}]] \
        [list [expr {$x - 0.145}] [expr {$y + $a + 0.16}] [expr {$x + 0.145}] [expr {$y + $a + 0.39}]] \
        [list [expr {$x - 0.145}] [expr {$y - $a - 0.39}] [expr {$x + 0.145}] [expr {$y - $a - 0.16}]]]
}

foreach kind {driver replica replica_cascode short pull_up ready_up} {
    lassign $device($kind) cell w l
    set pitch($kind) [expr {[lindex [ring_half $cell $w $l 4] 0] - [lindex [ring_half $cell $w $l 2] 0]}]
}
set straps {}

# driver pair with the replica on the axis between them
# Drains leave upward through met4 columns into a bus on each side, and sources downward into a vss
# bus. Each gate is joined at both ends of its device to a met3 line under the row.
set driver_x 15.0
lassign $device(driver) cell w l fingers
set h [expr {$w / 2.0}]
foreach side {p n} sign {1 -1} {
    set pair($side) [transistor driver_$side driver $fingers [expr {$sign * $driver_x}] 0 d$side vss 1]
}
set replica [transistor replica replica [lindex $device(replica) 3] 0 0 replica_drain vss 1]
lassign $pair(p) hx hy inner_riser outer_riser first last
set drain_bus_bottom [expr {$hy + 1.0}]
set drain_bus_top [expr {$drain_bus_bottom + 3.0}]
set gate_y [expr {-$hy - 1.4}]
set vss_bus_top [expr {$gate_y - 1.4}]
set vss_bus_bottom [expr {$vss_bus_top - 4.0}]
set exit_inner [expr {$first - 0.2}]
set exit_outer [expr {$exit_inner + 4.0}]
set trunk_inner 6.4
set trunk_outer 7.2
foreach side {p n} sign {1 -1} {
    lassign $pair($side) hx hy left right first last
    riser_to $left 0 $gate_y
    riser_to [expr {$right - 0.4}] 0 $gate_y
    columns [expr {$first - 0.2}] [expr {$last + 0.2}] [expr {-$h}] $h d$side $drain_bus_bottom vss $vss_bus_top
    rect metal4 [expr {$first - 0.2}] $drain_bus_bottom [expr {$last + 0.2}] $drain_bus_top
    # the replica's ring joins each driver's ring on met1
    rect metal1 [expr {$sign * 1.4}] [expr {-$hy - 0.16}] [expr {$sign * ($inner_riser + 1.0)}] [expr {-$hy + 0.16}]
}

set edge 36.3
rect metal4 [expr {-$edge}] $vss_bus_bottom $edge $vss_bus_top

# gate lines from the inner risers out to the side edges
foreach sign {1 -1} {
    rect metal3 [expr {$sign * $inner_riser}] [expr {$gate_y - 0.4}] [expr {$sign * $edge}] [expr {$gate_y + 0.4}]
}

# replica: drain to met5 on the axis, gate to a met3 line and to met5 beside it
lassign $replica rhx rhy rleft rright
stack -0.8 0.2 0.8 $h metal3 metal5
riser_to $rleft 0 $gate_y
riser_to [expr {$rright - 0.4}] 0 $gate_y
rect metal3 -4.0 [expr {$gate_y - 0.4}] $rright [expr {$gate_y + 0.4}]
stack -4.0 [expr {$gate_y - 0.8}] -2.4 [expr {$gate_y + 0.8}] metal3 metal5

# neutralisation above the replica: the cross-coupled MIMs, each on its own gate's inner riser,
# their top plates crossing to the other drain, one on met4 and one on met5
set cross_y [expr {$hy + 0.4 + $mim(cross) / 2.0 + 0.2}]
set cross_x 3.3
foreach side {p n} sign {1 -1} {
    lassign [mim_at cross_$side $mim(cross) [expr {$sign * $cross_x}] $cross_y [expr {-$sign}]] plate cross_top($side) strip
    set x1 [expr {$sign * $inner_riser}]
    set x2 [expr {$sign * ($inner_riser + 0.4)}]
    set y1 [expr {[lindex $plate 1] - 0.65}]
    rect metal2 $x1 $h $x2 [lindex $plate 1]
    rect via2 [expr {$x1 - $sign * 0.02}] [expr {$y1 + 0.05}] [expr {$x2 + $sign * 0.02}] [expr {$y1 + 0.65}]
    rect metal3 [expr {$x1 - $sign * 0.07}] $y1 [expr {$x2 + $sign * 0.07}] [lindex $plate 1]
}
set tab_top [lindex $cross_top(p) 3]
set link_n [expr {$tab_top + 1.3}]
set link_p [expr {$link_n + 1.2}]
rect metal4 1.5 $tab_top 3.5 [expr {$link_n + 0.8}]
stack 1.7 [expr {$link_n - 0.8}] 3.3 [expr {$link_n + 0.8}] metal4 metal5
rect metal5 [expr {-$exit_outer}] [expr {$link_n - 0.8}] 3.3 [expr {$link_n + 0.8}]
rect metal4 -3.5 $tab_top -1.5 [expr {$link_p + 1.0}]
rect metal4 -3.5 $link_p $exit_outer [expr {$link_p + 1.0}]

# the drain MIM and the drain shunt across the pair, between the drain exits
set drain_mim_y [expr {$link_p + 1.0 + 0.4 + $mim(drain) / 2.0 + 0.14}]
lassign [mim_at drain_mim $mim(drain) 0 $drain_mim_y -1] plate dtop dstrip
rect metal4 [lindex $dtop 0] [expr {$drain_mim_y - 1.0}] $exit_outer [expr {$drain_mim_y + 1.0}]
rect metal4 [expr {-$exit_outer}] [expr {$drain_mim_y - 1.0}] [lindex $dstrip 2] [expr {$drain_mim_y + 1.0}]
lassign $resistor(drain_shunt) cell w l
set shunt_y [expr {[lindex $plate 3] + 0.6 + $w / 2.0 + 0.65}]
lassign [across drain_shunt drain_shunt 0 $shunt_y] hx hy left right
foreach box [list $left $right] sign {-1 1} {
    lassign $box x1 y1 x2 y2
    stack $x1 $y1 $x2 $y2 metal1 metal4
    rect metal4 [expr {$sign * $exit_outer}] [expr {$shunt_y - 1.0}] [expr {$sign > 0 ? $x1 : $x2}] [expr {$shunt_y + 1.0}]
}
set top_edge [expr {$shunt_y + $hy + 0.5}]

# drain exits from the buses to the top edge, on met4 and met5
foreach side {p n} sign {1 -1} {
    stack [expr {$sign * $exit_inner}] $drain_bus_bottom [expr {$sign * $exit_outer}] $top_edge metal4 metal5
    label_at d$side metal5 [expr {$sign * $exit_inner}] [expr {$top_edge - 1.0}] [expr {$sign * $exit_outer}] $top_edge
}

# gate-short switches under the drivers, their gp and gn straps joined to the trunks, their
# ct_drv straps carried down to a bus, and the gate shunt MIM and resistor between the trunks
lassign $device(short) cell w l fingers
set hs [expr {$w / 2.0}]
set short_half [lindex [ring_half $cell $w $l $fingers] 1]
set short_y [expr {$vss_bus_bottom - 1.4 - $short_half}]
set short_x [expr {$trunk_outer + 0.6 + [lindex [ring_half $cell $w $l $fingers] 0] + 0.9}]
set gate_mim_y [expr {$vss_bus_bottom - 0.5 - $mim(gate) / 2.0 - 0.2}]
set short_gate_y [expr {$gate_mim_y - $mim(gate) / 2.0 - 0.2}]
set ct_bus_top [expr {$short_gate_y - 0.6}]
set ct_bus_bottom [expr {$ct_bus_top - 3.0}]
foreach side {p n} sign {1 -1} {
    lassign [transistor short_$side short $fingers [expr {$sign * $short_x}] $short_y g$side ct_drv] \
        sx sy left right first last
    rect metal3 [expr {$sign * $trunk_inner}] [expr {$short_y + 0.2}] [expr {$sign > 0 ? $first : $last}] [expr {$short_y + $hs}]
    columns [expr {$first - 0.2}] [expr {$last + 0.2}] [expr {$short_y - $hs}] [expr {$short_y + $hs}] \
        g$side [expr {$short_y - $hs}] ct_drv $ct_bus_top
    foreach x1 [list $left [expr {$right - 0.4}]] {
        rect metal2 $x1 [expr {$short_gate_y - 0.3}] [expr {$x1 + 0.4}] $short_y
    }
    set short_end($side) [expr {$sign > 0 ? $right : $left}]
    set ct_end($side) [expr {$sign > 0 ? $last + 0.2 : $first - 0.2}]
}
rect metal2 $short_end(n) [expr {$short_gate_y - 0.3}] $short_end(p) [expr {$short_gate_y + 0.3}]
rect metal4 $ct_end(n) $ct_bus_bottom $ct_end(p) $ct_bus_top

lassign [mim_at gate_mim $mim(gate) 0 $gate_mim_y -1] plate gtop gstrip
rect metal3 [expr {-$trunk_outer}] [expr {$gate_mim_y - 1.0}] [lindex $plate 0] [expr {$gate_mim_y + 1.0}]
rect metal4 [lindex $gtop 2] [expr {$gate_mim_y - 1.0}] $trunk_outer [expr {$gate_mim_y + 1.0}]
rect via3 [expr {$trunk_inner + 0.05}] [expr {$gate_mim_y - 0.95}] [expr {$trunk_outer - 0.05}] [expr {$gate_mim_y + 0.95}]
set gate_shunt_y [expr {$ct_bus_top - 1.6}]
lassign [across gate_shunt gate_shunt 0 $gate_shunt_y] hx hy left right
foreach box [list $left $right] sign {-1 1} {
    lassign $box x1 y1 x2 y2
    stack $x1 $y1 $x2 $y2 metal1 metal3
    rect metal3 [expr {$sign * $trunk_outer}] [expr {$gate_shunt_y - 0.6}] [expr {$sign > 0 ? $x1 : $x2}] [expr {$gate_shunt_y + 0.6}]
}
foreach sign {1 -1} {
    rect metal3 [expr {$sign * $trunk_inner}] [expr {$gate_y + 0.4}] [expr {$sign * $trunk_outer}] [expr {$gate_shunt_y - 0.6}]
}

# replica cascode on the axis, its sources up to a bus that meets the replica drain's met5 line,
# its drains down to a bus on ib_drv, its gate to a met3 line on vdd
lassign $device(replica_cascode) cell w l fingers
set hc [expr {$w / 2.0}]
set cascode_half [lindex [ring_half $cell $w $l $fingers] 1]
set rd_bus_top [expr {$ct_bus_bottom - 0.4}]
set rd_bus_bottom [expr {$rd_bus_top - 1.6}]
set cascode_y [expr {$rd_bus_bottom - 0.6 - $cascode_half}]
lassign [transistor replica_cascode replica_cascode $fingers 0 $cascode_y ib_drv replica_drain] hx hy cleft cright cfirst clast
set vdd_gate_y [expr {$cascode_y - $cascode_half - 1.0}]
set ib_bus_top [expr {$vdd_gate_y - 1.0}]
set ib_bus_bottom [expr {$ib_bus_top - 1.6}]
columns [expr {$cfirst - 0.2}] [expr {$clast + 0.2}] [expr {$cascode_y - $hc}] [expr {$cascode_y + $hc}] \
    replica_drain $rd_bus_bottom ib_drv $ib_bus_top
rect metal4 [expr {$cfirst - 0.2}] $rd_bus_bottom [expr {$clast + 0.2}] $rd_bus_top
stack -0.8 $rd_bus_bottom 0.8 $rd_bus_top metal4 metal5
rect metal5 -0.8 $rd_bus_bottom 0.8 0.2
rect metal4 [expr {$cfirst - 0.2}] $ib_bus_bottom [expr {$clast + 0.2}] $ib_bus_top
riser_to $cleft $cascode_y $vdd_gate_y
riser_to [expr {$cright - 0.4}] $cascode_y $vdd_gate_y
rect metal3 [expr {$cleft - 0.5}] [expr {$vdd_gate_y - 0.4}] [expr {$cright + 0.5}] [expr {$vdd_gate_y + 0.4}]

# the centre tap's feed from the replica gate (left) and its damped bypass (right), from the ct_drv bus
set feed_x [expr {$cright + 2.6}]
foreach kind {ct_feed ct_damp} sign {-1 1} {
    lassign [place_resistor $kind $kind [expr {$sign * $feed_x}] $cascode_y] hx hy top bottom
    lassign $top x1 y1 x2 y2
    stack $x1 $y1 $x2 $y2 metal1 metal4
    rect metal4 [expr {$sign * ($feed_x - 0.8)}] $y1 [expr {$sign * ($feed_x + 0.8)}] $ct_bus_bottom
    set foot($kind) $bottom
}
rect metal4 [expr {-$feed_x - 0.8}] $ct_bus_bottom [expr {$feed_x + 0.8}] $ct_bus_top
lassign $foot(ct_feed) x1 y1 x2 y2
stack $x1 $y1 $x2 $y2 metal1 metal5
set vb_y [expr {($y1 + $y2) / 2.0}]
rect metal5 -4.0 [expr {$vb_y - 0.8}] [expr {$x2}] [expr {$vb_y + 0.8}]
rect metal5 -4.0 [expr {$vb_y - 0.8}] -2.4 $gate_y
rect metal3 [expr {-$edge}] [expr {$vb_y - 0.5}] $x2 [expr {$vb_y + 0.5}]
label_at vb_drv metal3 [expr {-$edge}] [expr {$vb_y - 0.5}] [expr {1.0 - $edge}] [expr {$vb_y + 0.5}]

# the gate-short logic beside its 1 pF hold MIM, whose bottom plate is on vdd
# Pull-ups M9 and M5 share a vdd strap bar and a short_gate collector above the row. The inverter
# (M6 over M7) drives M5's gate through the first of three met3 lanes under the row, the second
# carries bias_ready to M9 and M10 and the third en_b to the inverter.
set strip_inner 34.26
set strip_outer 36.26
set logic_y [expr {$ib_bus_bottom - 1.34 - 0.4 - $mim(hold) / 2.0}]
set a [expr {$mim(hold) / 2.0}]
set hold_x [expr {-33.5 + $a + 0.93}]
lassign [mim_at hold $mim(hold) $hold_x $logic_y -1] plate htop hstrip
set x [expr {$hold_x + $a + 0.73 + 1.34 + 0.3}]
set collector_y [expr {$logic_y + 4.5}]
set lane_y [list [expr {$logic_y - 4.2}] [expr {$logic_y - 5.4}] [expr {$logic_y - 6.6}]]
set lane_start [list {} $x {}]
foreach kind {ready_up pull_up} lane {1 0} {
    lassign $device($kind) cell w l fingers
    set reach [expr {[lindex [ring_half $cell $w $l $fingers] 0] + 0.9}]
    set x [expr {$x + $reach}]
    lassign [transistor $kind $kind $fingers $x $logic_y short_gate vdd 1] hx hy left right first
    # the pfet's stripes and gate contacts are narrower than the nfet's that the helper is drawn for
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$first + $i * $pitch($kind)}]
        rect metal1 [expr {$xs - 0.16}] [expr {$logic_y - $w / 2.0}] [expr {$xs + 0.16}] [expr {$logic_y + $w / 2.0}]
    }
    foreach end [list $left [expr {$right - 0.4}]] {
        foreach sign {1 -1} {
            rect metal1 [expr {$end - 0.06}] [expr {$logic_y + $sign * ($w / 2.0 + 0.08)}] [expr {$end + 0.46}] [expr {$logic_y + $sign * ($w / 2.0 + 0.47)}]
        }
    }
    riser_to $left $logic_y [lindex $lane_y $lane]
    riser_to [expr {$right - 0.4}] $logic_y [lindex $lane_y $lane]
    if {$lane == 0} {
        lset lane_start 0 $left
    }
    rect metal3 [expr {$x - 0.5}] [expr {$logic_y + 0.2}] [expr {$x + 0.5}] $collector_y
    set ring_top($kind) [expr {$logic_y + $hy}]
    set pull_x $x
    set x [expr {$right + 1.0}]
}
rect metal3 [lindex $plate 2] [expr {$logic_y - 1.0}] [expr {$pull_x + 1.0}] [expr {$logic_y - 0.2}]
rect metal3 [expr {[lindex $lane_start 1] + 0.5}] [expr {$logic_y + 0.2}] [expr {$pull_x}] [expr {$logic_y + 1.0}]
rect metal4 [lindex $htop 0] [expr {$collector_y - 0.5}] [expr {[lindex $lane_start 1] + 1.0}] [expr {$collector_y + 0.5}]
rect via3 [expr {[lindex $lane_start 1] + 0.05}] [expr {$collector_y - 0.35}] [expr {[lindex $lane_start 1] + 0.95}] [expr {$collector_y + 0.35}]

# inverter, its gates joined between the two rings and leaving left to the en_b lane
set xi [expr {$x + 1.4}]
set up_y [expr {$logic_y + 2.1}]
set down_y [expr {$logic_y - 1.8}]
lassign [single_at invert_up invert_up $xi $up_y] us ud ug ul
lassign [single_at invert_down invert_down $xi $down_y] ds dd dg dl
rect metal1 [expr {$xi - 0.145}] [lindex $dg 1] [expr {$xi + 0.145}] [lindex $ul 3]
rect metal1 [expr {$xi - 1.5}] [expr {$logic_y - 0.2}] [expr {$xi + 0.145}] [expr {$logic_y + 0.2}]
rect via1 [expr {$xi - 1.43}] [expr {$logic_y - 0.13}] [expr {$xi - 1.17}] [expr {$logic_y + 0.13}]
rect metal2 [expr {$xi - 1.5}] [expr {[lindex $lane_y 2] - 0.3}] [expr {$xi - 1.1}] [expr {$logic_y + 0.2}]
rect via2 [expr {$xi - 1.52}] [expr {[lindex $lane_y 2] - 0.3}] [expr {$xi - 1.08}] [expr {[lindex $lane_y 2] + 0.3}]
foreach y [list $up_y $down_y] {
    rect metal1 [expr {$xi - 0.905}] [expr {$y - 0.1}] [expr {$xi - 0.105}] [expr {$y + 0.1}]
    rect metal1 [expr {$xi + 0.105}] [expr {$y - 0.1}] [expr {$xi + 1.55}] [expr {$y + 0.1}]
}
rect metal1 [expr {$xi + 1.15}] [expr {$down_y - 0.6}] [expr {$xi + 1.55}] [expr {$up_y + 0.1}]
rect via1 [expr {$xi + 1.22}] [expr {$down_y - 0.53}] [expr {$xi + 1.48}] [expr {$down_y - 0.27}]
riser_to [expr {$xi + 1.15}] [expr {$down_y - 0.2}] [lindex $lane_y 0]
lset lane_start 2 [expr {$xi - 1.5}]
# the upper ring to the pull-up's ring on vdd, the lower one along the bottom to M10's on vss
rect metal1 [expr {$pull_x}] [expr {$ring_top(pull_up) - 0.115}] [expr {$xi - 0.675}] [expr {$ring_top(pull_up) + 0.115}]
rect metal1 [expr {$xi - 0.905}] $up_y [expr {$xi - 0.675}] [expr {$ring_top(pull_up) + 0.115}]
set x [expr {$xi + 3.3}]
set bottom_y [expr {$logic_y - 3.3}]
rect metal1 [expr {$xi - 0.905}] [expr {$bottom_y - 0.15}] [expr {$xi - 0.675}] $down_y
rect metal1 [expr {$xi - 0.905}] [expr {$bottom_y - 0.15}] [expr {$x - 0.675}] [expr {$bottom_y + 0.15}]

# M10 pulls release to vss once ready, through R7 to short_gate
lassign [single_at release_switch release $x $logic_y] rs rd rg rl
rect metal1 [expr {$x - 0.905}] [expr {$bottom_y - 0.15}] [expr {$x - 0.675}] $logic_y
rect metal1 [expr {$x - 0.905}] [expr {$logic_y - 0.1}] [expr {$x - 0.105}] [expr {$logic_y + 0.1}]
rect metal1 [expr {$x - 0.145}] [expr {[lindex $rl 1] - 0.9}] [expr {$x + 0.145}] [lindex $rl 3]
rect metal1 [expr {$x - 0.2}] [expr {[lindex $rl 1] - 1.1}] [expr {$x + 0.2}] [expr {[lindex $rl 1] - 0.6}]
rect via1 [expr {$x - 0.13}] [expr {[lindex $rl 1] - 1.03}] [expr {$x + 0.13}] [expr {[lindex $rl 1] - 0.67}]
riser_to [expr {$x - 0.2}] [expr {[lindex $rl 1] - 0.6}] [lindex $lane_y 1]
stack [expr {$x - 1.4}] [expr {$bottom_y - 0.4}] [expr {$x - 0.6}] [expr {$bottom_y + 0.4}] metal1 metal4
set vss_tab [list [expr {$x - 1.4}] [expr {$x - 0.6}] $bottom_y]
set release_x [expr {$x + 2.4}]
lassign [place_resistor release_resistor release $release_x [expr {$logic_y + 3.0}]] hx hy top bottom
rect metal1 [expr {$x + 0.105}] [expr {$logic_y - 0.6}] [expr {$release_x + 0.125}] [expr {$logic_y - 0.4}]
lassign $top x1 y1 x2 y2
stack $x1 $y1 $x2 $y2 metal1 metal3
rect metal3 [expr {$release_x - 0.25}] $collector_y [expr {$release_x + 0.25}] [expr {$y1 + 0.3}]

# short_gate from the switches' line down the right side into the collector
set short_x 25.5
rect metal3 [expr {[lindex $lane_start 1] + 0.05}] [expr {$collector_y - 0.4}] [expr {$short_x + 0.4}] [expr {$collector_y + 0.4}]
rect metal2 $short_end(p) [expr {$short_gate_y - 0.3}] [expr {$short_x + 0.4}] [expr {$short_gate_y + 0.3}]
riser_to $short_x $short_gate_y $collector_y

# lanes to their ends, and the two logic inputs to the right edge
foreach y $lane_y start $lane_start end [list [expr {$xi + 1.55}] $edge $edge] {
    rect metal3 $start [expr {$y - 0.4}] $end [expr {$y + 0.4}]
}
label_at bias_ready metal3 [expr {$edge - 1.0}] [expr {[lindex $lane_y 1] - 0.4}] $edge [expr {[lindex $lane_y 1] + 0.4}]
label_at en_b metal3 [expr {$edge - 1.0}] [expr {[lindex $lane_y 2] - 0.4}] $edge [expr {[lindex $lane_y 2] + 0.4}]

# MIM bank in two columns: C1 and C2's eight units, bottom plates in one met3 plane on vss and top
# plates through met4 tabs above and below onto a met5 sheet for each net. R3 and R4 take the
# ninth place.
set plane_top [expr {$logic_y - $mim(hold) / 2.0 - 1.34}]
set bank_y0 [expr {$plane_top - 19.5}]
set unit_pitch 33.06
set row_pitch 36.0
foreach unit {{0 -1} {0 1} {1 -1} {1 1} {2 -1} {2 1} {3 -1} {3 1} {4 1}} {
    lassign $unit row side
    set cx [expr {$side * $unit_pitch / 2.0}]
    set cy [expr {$bank_y0 - $row * $row_pitch}]
    place unit_${row}_$side sky130_fd_pr__cap_mim_m3_1 $cx $cy w $mim(bank) l $mim(bank) nx 1 ny 1
    foreach sign {1 -1} {
        rect metal4 [expr {$cx - 15.0}] [expr {$cy + $sign * 14.0}] [expr {$cx + 13.5}] [expr {$cy + $sign * 16.8}]
        rect via4 [expr {$cx - 14.8}] [expr {$cy + $sign * 15.3}] [expr {$cx + 13.3}] [expr {$cy + $sign * 16.6}]
    }
}
set sheet_half [expr {$unit_pitch - 0.5}]
set y1 [expr {$bank_y0 - $row_pitch}]
set y3 [expr {$bank_y0 - 3 * $row_pitch}]
set y4 [expr {$bank_y0 - 4 * $row_pitch}]
rect metal5 [expr {-$sheet_half}] [expr {$y3 - 17.0}] $sheet_half [expr {$y1 + 17.0}]
rect metal5 [expr {-$sheet_half}] [expr {$y1 + 16.0}] -0.8 [expr {$bank_y0 + 17.0}]
rect metal5 0.8 [expr {$y4 - 17.0}] $sheet_half [expr {$y3 - 16.0}]
rect metal5 0.8 [expr {$bank_y0 - 17.0}] $sheet_half [expr {$bank_y0 + 17.0}]
rect metal3 [expr {-$unit_pitch - 0.5}] [expr {$y3 - 18.0}] [expr {$unit_pitch + 0.5}] $plane_top
rect metal3 0.3 [expr {$y4 - 18.0}] [expr {$unit_pitch + 0.5}] [expr {$y3 - 17.0}]
set bottom_edge [expr {$y4 - 18.5}]

# vss: the bus down the right margin on met5 onto the plane, and M10's tab down onto it on met4
rect metal3 [expr {$unit_pitch}] [expr {$plane_top - 2.2}] $strip_outer $plane_top
stack $strip_inner [expr {$plane_top - 2.2}] $strip_outer $plane_top metal3 metal5
stack $strip_inner $vss_bus_bottom $strip_outer $vss_bus_top metal4 metal5
rect metal5 $strip_inner [expr {$plane_top - 2.2}] $strip_outer $vss_bus_top
lassign $vss_tab x1 x2 y
rect metal4 $x1 [expr {$plane_top - 1.6}] $x2 $y
rect via3 [expr {$x1 + 0.06}] [expr {$plane_top - 1.5}] [expr {$x2 - 0.06}] [expr {$plane_top - 0.3}]
label_at vss metal4 [expr {$edge - 1.0}] $vss_bus_bottom $edge $vss_bus_top

# ct_bypass from R2 down onto C1's sheet, and ct_drv to the right edge
lassign $foot(ct_damp) x1 y1 x2 y2
stack $x1 $y1 $x2 $y2 metal1 metal5
rect metal5 [expr {$feed_x - 0.8}] [expr {$bank_y0 + 16.0}] [expr {$feed_x + 0.8}] $y2
rect metal4 [expr {$feed_x}] $ct_bus_bottom $edge $ct_bus_top
label_at ct_drv metal4 [expr {$edge - 1.0}] $ct_bus_bottom $edge $ct_bus_top

# vdd: the cascode gate line onto the hold MIM's bottom plate, whose contact strip joins a met5
# route down the left margin to R3
set x1 [expr {$hold_x - 8.0}]
rect metal3 $x1 [expr {$vdd_gate_y - 0.4}] [expr {$cleft}] [expr {$vdd_gate_y + 0.4}]
rect metal3 $x1 [lindex $plate 3] [expr {$x1 + 0.8}] [expr {$vdd_gate_y + 0.4}]
rect metal4 [expr {-$strip_inner}] [expr {$logic_y - 0.8}] [lindex $hstrip 2] [expr {$logic_y + 0.8}]
stack [expr {-$strip_outer}] [expr {$logic_y - 0.8}] [expr {-$strip_inner}] [expr {$logic_y + 0.8}] metal4 metal5
rect metal5 [expr {-$strip_outer}] $bottom_edge [expr {-$strip_inner}] [expr {$logic_y + 0.8}]
rect metal4 [expr {-$edge}] $ib_bus_bottom [expr {$cfirst}] $ib_bus_top
label_at ib_drv metal4 [expr {-$edge}] $ib_bus_bottom [expr {1.0 - $edge}] $ib_bus_top

# drain feed R3, seven resistors in parallel in two kit cells with their ends joined on met1,
# vdd at the outer ends and vd_drv between, and R4 from vd_drv to C2's sheet
lassign $resistor(feed) cell w l count
set rpitch [expr {$w + 0.48}]
set feed_cells [list [expr {($count + 1) / 2}] [expr {$count / 2}]]
set feed_x -19.5
set feed_top [expr {$y4 + 17.6 - 5.23 - 0.2}]
set ry $feed_top
foreach n $feed_cells index {1 2} {
    place feed_$index $cell $feed_x $ry w $w l $l nx $n
    set half [expr {($n - 1) * $rpitch / 2.0 + $w / 2.0 - 0.02}]
    foreach sign {1 -1} {
        set ya [expr {$ry + $sign * ($l / 2.0 - 0.025)}]
        set yb [expr {$ry + $sign * ($l / 2.0 + 2.02)}]
        rect metal1 [expr {$feed_x - $half}] [expr {min($ya, $yb)}] [expr {$feed_x + $half}] [expr {max($ya, $yb)}]
        stack [expr {$feed_x - $half}] [expr {min($ya, $yb)}] [expr {$feed_x + $half}] [expr {max($ya, $yb)}] metal1 \
            [expr {($index == 1) == ($sign > 0) ? "metal5" : "metal4"}]
        set bar($index,$sign) [list [expr {$feed_x - $half}] [expr {min($ya, $yb)}] [expr {$feed_x + $half}] [expr {max($ya, $yb)}]]
    }
    set ry [expr {$ry - 10.46 - 1.0}]
}
foreach key {1,1 2,-1} {
    lassign $bar($key) x1 y1 x2 y2
    rect metal5 [expr {-$strip_outer}] $y1 $x2 $y2
}
rect metal5 [expr {-$strip_outer}] $bottom_edge [expr {$feed_x + 2.0}] [lindex $bar(2,-1) 3]
label_at vdd metal5 [expr {$feed_x}] $bottom_edge [expr {$feed_x + 1.0}] [expr {$bottom_edge + 1.0}]
lassign $bar(1,-1) x1 y1 x2 y2
lassign $bar(2,1) u1 v1 u2 v2
rect metal4 [expr {-$edge}] $v1 $x2 $y2
label_at vd_drv metal4 [expr {-$edge}] $v1 [expr {1.0 - $edge}] $y2
set damp_x -3.5
lassign [place_resistor feed_damp feed_damp $damp_x [expr {($v1 + $y2) / 2.0}]] hx hy top bottom
lassign $top x1 y1 x2 y2
stack $x1 $y1 $x2 $y2 metal1 metal4
rect metal4 $x2 $y1 [lindex $bar(1,-1) 2] $y2
lassign $bottom x1 y1 x2 y2
stack $x1 $y1 $x2 $y2 metal1 metal5
rect metal5 $x1 $y1 1.6 $y2

# the gate lines' and drains' labels at the edges
label_at gn metal3 [expr {-$edge}] [expr {$gate_y - 0.4}] [expr {1.0 - $edge}] [expr {$gate_y + 0.4}]
label_at gp metal3 [expr {$edge - 1.0}] [expr {$gate_y - 0.4}] $edge [expr {$gate_y + 0.4}]

write_cell igd_driver
