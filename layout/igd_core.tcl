# device sizes, um
set device(main)         {sky130_fd_pr__nfet_01v8 4 0.15 225}
set device(aux)          {sky130_fd_pr__nfet_01v8 5 0.15 108}
set device(cascode)      {sky130_fd_pr__nfet_g5v0d10v5 5 0.5 1600}
set device(replica_main) {sky130_fd_pr__nfet_01v8 4 0.15 12}
set device(replica_aux)  {sky130_fd_pr__nfet_01v8 5 0.15 10}
set device(replica_cascode) {sky130_fd_pr__nfet_g5v0d10v5 5 0.5 90}
set resistor(aux)        {sky130_fd_pr__res_high_po_1p41 1.41 8}
set resistor(main_feed)  {sky130_fd_pr__res_high_po_1p41 1.41 1}
set resistor(cascode)    {sky130_fd_pr__res_high_po_5p73 5.73 1.52}
set resistor(damp)       {sky130_fd_pr__res_generic_po 10 1}
set resistor(snubber)    {sky130_fd_pr__res_generic_po 32 2}
set mim(coupling)        1
set mim(centre)          2
set mim(cascode)         11
set mim(decouple)        56
set mim(snubber)         111
set cascode_rows 16
set replica_cascode_units 9
set bank_columns 12

# A wire that carries a side's whole 100 mA peak is sized to the kit's rms limit at 90 C, 6.1 mA/um
# on met1 and met2 and 14.9 mA/um on met3 and met4. It keeps at least 17 um of met1 or met2 in
# parallel, or 7 um of met3 or met4, as the 8 um buses and the met4 columns do. A wire that carries
# part of it is sized in proportion, so a cascode strap, which carries two rows of sixteen, keeps at
# least 0.9 um of met3, and the cascode buses widen with the rows that they have collected.

source [file join [file dirname [file normalize [info script]]] common.tcl]
begin_cell igd_core

# a cascode row with its gate contacted on the source edge only
# Drains face up when up is 1. Each drain stripe's met1 runs on over the ring into the drain strap,
# and each source stripe rises in met2 from its end over the gate bar into the source strap, so
# that no drain metal meets source or gate metal over the device.
proc cascode_row {name fingers x y up drain_reach source_reach gate_reach} {
    global device pitch cascode_trim
    lassign $device(cascode) cell w l
    set sign [expr {$up ? 1 : -1}]
    set side [expr {$x > 0 ? 1 : -1}]
    set contacts [expr {$up ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set hx [lindex [place $name $cell $x [expr {$y - $sign * $cascode_trim}] w $w l $l nf $fingers {*}$contacts] 0]
    set p $pitch(cascode)
    set h [expr {$w / 2.0}]
    set first [expr {$x - $fingers * $p / 2.0}]
    set drain_edge [expr {$y + $sign * $h}]
    set source_edge [expr {$y - $sign * $h}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$first + $i * $p}]
        set outer [expr {$x > 0 ? $fingers - $i : $i}]
        if {$outer % 2 == 0} {
            rect via1 [expr {$xs - 0.13}] $source_edge [expr {$xs + 0.13}] [expr {$source_edge + $sign * 0.4}]
            rect metal2 [expr {$xs - 0.13}] $source_edge [expr {$xs + 0.13}] $source_reach
        } else {
            rect metal1 [expr {$xs - 0.115}] $drain_edge [expr {$xs + 0.115}] $drain_reach
        }
    }
    rect metal1 [expr {$x - $side * ($hx - 0.3)}] [expr {$source_edge - $sign * 0.16}] \
        $gate_reach [expr {$source_edge - $sign * 0.39}]
}

foreach kind {main aux cascode replica_main replica_aux replica_cascode} {
    lassign $device($kind) cell w l
    set pitch($kind) [expr {[lindex [ring_half $cell $w $l 4] 0] - [lindex [ring_half $cell $w $l 2] 0]}]
}
set straps {}

# main and auxiliary units, two rows a side, with the replicas on the axis between them
# Each side is point-symmetric about its own centre (aux, main over main, aux from the axis out),
# so both devices share one centroid, and the n side is the p side mirrored about x = 0.
set main_fingers [lindex $device(main) 3]
set aux_fingers [lindex $device(aux) 3]
set main_split [list [expr {($main_fingers + 1) / 2}] [expr {$main_fingers / 2}]]
set aux_split [list [expr {($aux_fingers + 1) / 2}] [expr {$aux_fingers / 2}]]
lassign $device(aux) cell w l
set aux_half [lindex [ring_half $cell $w $l 2] 1]
set row_top 0.0
set row_bottom [expr {-2 * $aux_half - 3.4}]
set channel_top [expr {$row_top + $aux_half + 1.4}]
set channel_mid [expr {($row_top + $row_bottom) / 2.0}]
set channel_bottom [expr {$row_bottom - $aux_half - 1.4}]
set block_inner 9.0

foreach side {p n} sign {1 -1} {
    set drain source_$side
    set rows [list \
        [list $row_top aux [lindex $aux_split 0] $channel_mid main [lindex $main_split 0] $channel_top] \
        [list $row_bottom main [lindex $main_split 1] $channel_bottom aux [lindex $aux_split 1] $channel_mid]]
    set block_outer 0
    foreach row $rows index {1 2} {
        lassign $row y inner_kind inner_fingers inner_line outer_kind outer_fingers outer_line
        set x $block_inner
        foreach kind [list $inner_kind $outer_kind] fingers [list $inner_fingers $outer_fingers] \
                line [list $inner_line $outer_line] {
            lassign $device($kind) cell w l
            set half [expr {[lindex [ring_half $cell $w $l $fingers] 0] + 0.9}]
            set cx [expr {$x + $half}]
            set name ${kind}_${side}_$index
            lassign [transistor $name $kind $fingers [expr {$sign * $cx}] $y $drain vss 1] hx hy left right
            riser_to $left $y $line
            riser_to [expr {$right - 0.4}] $y $line
            set x [expr {$cx + $half + 1.2}]
        }
        set block_outer [expr {max($block_outer, $x - 1.2)}]
    }
    set block_end($side) $block_outer
}
set block_outer [expr {max($block_end(p), $block_end(n))}]

# replicas on the axis
# The auxiliary replica is a diode through its risers and drain strap. The main replica's drain
# strap is the source of its cascode above, and its risers rise past the ring to vb_main on met5.
set replica_main [transistor replica_main replica_main [lindex $device(replica_main) 3] 0 $row_top replica_drain vss 1]
set replica_aux [transistor replica_aux replica_aux [lindex $device(replica_aux) 3] 0 $row_bottom vb_aux vss 1]
lassign $replica_aux hx hy left right
set h [expr {[lindex $device(replica_aux) 1] / 2.0}]
rect metal3 [expr {$left - 2.8}] [expr {$row_bottom + 0.2}] [expr {$right + 2.8}] [expr {$row_bottom + $h}]
foreach end [list $left $right] {
    set x1 [expr {$end > 0 ? $end - 0.4 : $end}]
    rect via2 [expr {$x1 - 0.02}] [expr {$row_bottom + 0.4}] [expr {$x1 + 0.42}] [expr {$row_bottom + $h - 0.1}]
}
rect metal4 -2.0 [expr {$channel_bottom - 3.0}] 2.0 [expr {$row_top - 0.25}]
foreach y [list $row_top $row_bottom] kind {replica_main replica_aux} {
    set h [expr {[lindex $device($kind) 1] / 2.0}]
    rect via3 -1.9 [expr {$y - $h + 0.05}] 1.9 [expr {$y - 0.3}]
}
lassign $replica_main hx hy left right
set vb_main_y [expr {$row_top + $hy + 0.9}]
foreach end [list $left $right] sign {-1 1} {
    set x1 [expr {$end > 0 ? $end - 0.4 : $end}]
    rect metal2 $x1 $row_top [expr {$x1 + 0.4}] [expr {$vb_main_y + 0.4}]
    rect metal2 $x1 [expr {$vb_main_y - 0.4}] [expr {$sign * (abs($end) + 1.9)}] [expr {$vb_main_y + 0.4}]
    stack [expr {$sign * (abs($end) + 0.3)}] [expr {$vb_main_y - 0.4}] [expr {$sign * (abs($end) + 1.9)}] \
        [expr {$vb_main_y + 0.4}] metal2 metal5
}
rect metal5 [expr {$left - 1.9}] [expr {$vb_main_y - 0.8}] [expr {$right + 1.9}] [expr {$vb_main_y + 0.8}]
set vb_aux_x [expr {[lindex $replica_aux 3] + 1.7}]
set vb_aux_top [expr {$row_bottom + [lindex $device(replica_aux) 1] / 2.0}]
foreach sign {1 -1} {
    stack [expr {$sign * ($vb_aux_x - 0.8)}] [expr {$row_bottom + 0.3}] [expr {$sign * ($vb_aux_x + 0.8)}] \
        [expr {$vb_aux_top - 0.1}] metal3 metal5
}

# cascode rows above the main block, mirrored in pairs so that like straps face each other
# Drains leave at the inner end of the rows through a bus that widens with its current, and
# sources and the gate leave at the outer end, so that no drain metal crosses source or gate metal.
# The source bus clears the auxiliary coupling MIM, whose top plate is on met4.
lassign $device(cascode) cell w l fingers
set row_fingers [expr {($fingers + $cascode_rows - 1) / $cascode_rows}]
set cascode_half [lindex [ring_half $cell $w $l $row_fingers] 0]
set cascode_trim [expr {([drawn_height $cell w $w l $l nf $row_fingers] \
    - [drawn_height $cell w $w l $l nf $row_fingers topc 0]) / 2.0}]
set mim_half [lindex [half_size sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny 1] 1]
set source_bus_bottom [expr {max($channel_top + 2.0, $channel_mid + $mim_half + 1.5)}]
set source_bus_top [expr {$source_bus_bottom + 8.0}]
set drain_bus_edge 10.0
set cascode_x [expr {$drain_bus_edge + 2.0 + $cascode_half}]
set gate_x [expr {$cascode_x + $cascode_half + 1.2}]
set source_bus_inner [expr {$gate_x + 1.8}]
set source_bus_outer [expr {$source_bus_inner + 7.2}]
set drain_strap_width 1.4
set source_strap_width 1.4
set edge_strap_width 1.1
set drain_clearance 1.05
set source_clearance 1.36

# rows and straps from the bottom up
set h [expr {$w / 2.0}]
set y [expr {$source_bus_top + 1.5}]
set source_straps [list [list $y [expr {$y + $edge_strap_width}]]]
set drain_straps {}
set edge [expr {$y + $edge_strap_width + $source_clearance}]
set rows {}
for {set row 0} {$row < $cascode_rows} {incr row} {
    set up [expr {$row % 2 == 0}]
    set centre [expr {$edge + $h}]
    set edge [expr {$edge + $w}]
    set last [expr {$row == $cascode_rows - 1}]
    if {$up} {
        set width [expr {$last ? $edge_strap_width : $drain_strap_width}]
        set a [expr {$edge + $drain_clearance}]
        lappend drain_straps [list $a [expr {$a + $width}]]
        set edge [expr {$a + $width + $drain_clearance}]
        set drain_reach [expr {$a + $width / 2.0}]
        lassign [lindex $source_straps end] below_a below_b
        set source_reach [expr {($below_a + $below_b) / 2.0}]
    } else {
        set width [expr {$last ? $edge_strap_width : $source_strap_width}]
        set a [expr {$edge + $source_clearance}]
        lappend source_straps [list $a [expr {$a + $width}]]
        set edge [expr {$a + $width + $source_clearance}]
        lassign [lindex $drain_straps end] below_a below_b
        set drain_reach [expr {($below_a + $below_b) / 2.0}]
        set source_reach [expr {$a + $width / 2.0}]
    }
    set count [expr {($row + 1) * $fingers / $cascode_rows - $row * $fingers / $cascode_rows}]
    lappend rows [list $row $count $centre $up $drain_reach $source_reach]
}
set cascode_top [expr {max([lindex $source_straps end 1], [lindex $drain_straps end 1])}]
set gate_bottom [expr {[lindex $rows 0 2] - $h - 0.39}]
set gate_top [expr {$cascode_top + 2.5}]
set strap_inner [expr {$cascode_x - $cascode_half + 0.3}]
set strap_outer [expr {$cascode_x + $cascode_half - 0.9}]

foreach side {p n} sign {1 -1} {
    foreach row $rows {
        lassign $row index count centre up drain_reach source_reach
        cascode_row cascode_${side}_$index $count [expr {$sign * $cascode_x}] $centre $up \
            $drain_reach $source_reach [expr {$sign * ($gate_x + 0.5)}]
    }

    # drain straps into a bus on met4 and met5 whose width follows the current it has collected
    set taken 0
    foreach strap $drain_straps next [lrange $drain_straps 1 end] {
        lassign $strap a b
        stack [expr {$sign * ($drain_bus_edge - 2.0)}] $a [expr {$sign * $strap_outer}] $b metal1 metal3
        rect via3 [expr {$sign * ($drain_bus_edge - 1.94)}] [expr {$a + 0.06}] \
            [expr {$sign * ($drain_bus_edge - 0.06)}] [expr {$b - 0.06}]
        incr taken
        set width [expr {max(2.1, 7.0 * $taken / [llength $drain_straps])}]
        set reach [expr {$next eq "" ? $cascode_top + 3.0 : [lindex $next 0]}]
        stack [expr {$sign * ($drain_bus_edge - $width)}] $a [expr {$sign * $drain_bus_edge}] $reach metal4 metal5
    }
    label_at out$side metal4 [expr {$sign * ($drain_bus_edge - 5.0)}] [expr {$cascode_top + 1.0}] \
        [expr {$sign * ($drain_bus_edge - 2.0)}] [expr {$cascode_top + 2.5}]

    # source straps into the outer bus, which widens on its way down to the bus over the main block
    set taken 0
    set index [llength $source_straps]
    foreach strap [lreverse $source_straps] {
        incr index -1
        lassign $strap a b
        incr taken [expr {$index == 0 || $index == [llength $source_straps] - 1 ? 1 : 2}]
        set width [expr {max(1.6, ($source_bus_outer - $source_bus_inner) * $taken / $cascode_rows)}]
        set inner [expr {$source_bus_outer - $width}]
        stack [expr {$sign * $strap_inner}] $a [expr {$sign * ($source_bus_outer - 0.2)}] $b metal2 metal3
        rect via3 [expr {$sign * ($inner + 0.06)}] [expr {$a + 0.06}] \
            [expr {$sign * ($source_bus_outer - 0.26)}] [expr {$b - 0.06}]
        set reach [expr {$index == 0 ? $source_bus_bottom : [lindex $source_straps [expr {$index - 1}] 0]}]
        rect metal4 [expr {$sign * $inner}] $reach [expr {$sign * $source_bus_outer}] $b
    }
    rect metal4 [expr {$sign * $block_inner}] $source_bus_bottom [expr {$sign * $source_bus_outer}] $source_bus_top

    # gate riser at the outer end, up to its met5 line
    rect metal1 [expr {$sign * ($gate_x - 0.5)}] $gate_bottom [expr {$sign * ($gate_x + 0.5)}] $gate_top
    set gate_line($side) [list [expr {$sign * ($gate_x - 0.8)}] [expr {$sign * ($gate_x + 0.8)}]]
    lassign $gate_line($side) gx1 gx2
    stack $gx1 [expr {$gate_top - 2.0}] $gx2 $gate_top metal1 metal5
}
label_at cascode_gate metal1 [expr {$gate_x - 0.5}] [expr {$gate_top - 1.5}] [expr {$gate_x + 0.5}] [expr {$gate_top - 0.5}]

# replica cascode on the axis, one unit beside each of the lowest cascode rows
# A unit's gate bar on its row's source edge is carried across the gap to that row's gate bar on
# both sides. Two pairs of met4 columns collect the units' straps, the outer pair the drains on
# ib_main and the inner pair the sources, which reach down to the main replica's drain strap
# within the width of its fewest fingers.
lassign $device(replica_cascode) cell w l fingers
set unit_fingers [expr {$fingers / $replica_cascode_units}]
set h [expr {$w / 2.0}]
set bar_end [expr {$cascode_x - $cascode_half + 0.5}]
set units [lrange $rows 0 [expr {$replica_cascode_units - 1}]]
foreach row $units {
    lassign $row index count centre up
    lassign [transistor replica_cascode_$index replica_cascode $unit_fingers 0 $centre ib_main replica_drain] \
        hx hy left right
    set sign [expr {$up ? 1 : -1}]
    foreach side {1 -1} {
        rect metal1 [expr {$side * ($right - 0.2)}] [expr {$centre - $sign * ($h + 0.16)}] \
            [expr {$side * $bar_end}] [expr {$centre - $sign * ($h + 0.39)}]
        rect via3 [expr {$side * 1.75}] [expr {$centre + 0.25}] [expr {$side * 2.55}] [expr {$centre + $h - 0.05}]
        rect via3 [expr {$side * 0.45}] [expr {$centre - $h + 0.05}] [expr {$side * 1.25}] [expr {$centre - 0.25}]
    }
}
set units_top [expr {[lindex $units end 2] + $h}]
set units_bottom [expr {[lindex $units 0 2] - $h}]
foreach side {1 -1} {
    rect metal4 [expr {$side * 1.7}] $units_bottom [expr {$side * 2.6}] $units_top
    rect metal4 [expr {$side * 0.4}] [expr {$row_top + 0.2}] [expr {$side * 1.3}] $units_top
    rect via3 [expr {$side * 0.45}] [expr {$row_top + 0.25}] [expr {$side * 1.25}] \
        [expr {$row_top + [lindex $device(replica_main) 1] / 2.0 - 0.05}]
}
label_at ib_main metal4 1.7 [expr {$units_top - 1.5}] 2.6 [expr {$units_top - 0.5}]

# buses and met4 columns over the main block
set vss_bus_top [expr {$channel_bottom - 2.0}]
set vss_bus_bottom [expr {$vss_bus_top - 8.0}]
set main_top [expr {$row_top + $aux_half}]
set main_bottom [expr {$row_bottom - $aux_half}]
foreach side {p n} sign {1 -1} {
    set x1 [expr {$sign > 0 ? $block_inner : -$block_end(n)}]
    set x2 [expr {$sign > 0 ? $block_end(p) : -$block_inner}]
    columns $x1 $x2 $main_bottom $main_top source_$side $source_bus_bottom vss $vss_bus_top
    label_at source_$side metal4 [expr {$sign * 30}] $source_bus_bottom [expr {$sign * 32}] $source_bus_top
}
rect metal4 [expr {-$block_outer}] $vss_bus_bottom $block_outer $vss_bus_top
label_at vss metal4 30 $vss_bus_bottom 31 $vss_bus_top

# auxiliary coupling MIMs and gate lines beyond each side of the main block
set coupling_x [expr {$block_outer + 6.0 + 16.0}]
set coupling_y $channel_mid
set aux_x [expr {$block_outer + 2.5}]
set plate_inner [expr {$coupling_x - 15.93}]
foreach side {p n} sign {1 -1} {
    place coupling_$side sky130_fd_pr__cap_mim_m3_1 [expr {$sign * $coupling_x}] $coupling_y w 30 l 30 nx $mim(coupling) ny 1
    if {$sign < 0} {
        select cell coupling_$side
        sideways
        select clear
    }
    foreach y [list $channel_top $channel_bottom] {
        rect metal3 [expr {$sign * $block_inner}] [expr {$y - 0.4}] [expr {$sign * ($plate_inner + 1.0)}] [expr {$y + 0.4}]
    }
    rect metal3 [expr {$sign * $block_inner}] [expr {$channel_mid - 0.4}] [expr {$sign * ($aux_x + 0.8)}] [expr {$channel_mid + 0.4}]
    rect via3 [expr {$sign * ($aux_x - 0.8)}] [expr {$channel_mid - 0.4}] [expr {$sign * ($aux_x + 0.8)}] [expr {$channel_mid + 0.4}]
    rect metal4 [expr {$sign * ($aux_x - 0.8)}] [expr {$channel_mid - 0.8}] [expr {$sign * ($coupling_x)}] [expr {$channel_mid + 0.8}]
    label_at aux_gate_$side metal3 [expr {$sign * ($block_inner + 1)}] [expr {$channel_mid - 0.4}] [expr {$sign * ($block_inner + 2)}] [expr {$channel_mid + 0.4}]
    label_at g$side metal3 [expr {$sign * ($block_inner + 1)}] [expr {$channel_top - 0.4}] [expr {$sign * ($block_inner + 2)}] [expr {$channel_top + 0.4}]
}

# resistor strip under the main block
set strip_top [expr {$vss_bus_bottom - 2.0}]
set raux_length [lindex $resistor(aux) 2]
set raux_y [expr {$coupling_y - 15.93 - 2.0 - $raux_length / 2.0 - 2.7}]
set vb_aux_y [expr {$raux_y - $raux_length / 2.0 - 1.05}]
foreach side {p n} sign {1 -1} {
    lassign [place_resistor aux_$side aux [expr {$sign * $aux_x}] $raux_y] hx hy top bottom
    lassign [pad $top 1.0] tx1 ty1 tx2 ty2
    stack $tx1 $ty1 $tx2 $ty2 metal1 metal4
    rect metal4 [expr {$sign * ($aux_x - 0.8)}] $ty1 [expr {$sign * ($aux_x + 0.8)}] $channel_mid
    lassign [pad $bottom 1.0] bx1 by1 bx2 by2
    stack $bx1 $by1 $bx2 $by2 metal1 metal3
    rect metal3 [expr {$sign * ($vb_aux_x - 0.7)}] [expr {$vb_aux_y - 0.5}] [expr {$sign * ($aux_x + 0.5)}] [expr {$vb_aux_y + 0.5}]
    rect metal5 [expr {$sign * ($vb_aux_x - 0.8)}] $vb_aux_y [expr {$sign * ($vb_aux_x + 0.8)}] [expr {$row_bottom + 1.0}]
    stack [expr {$sign * ($vb_aux_x - 0.7)}] [expr {$vb_aux_y - 0.5}] [expr {$sign * ($vb_aux_x + 0.7)}] [expr {$vb_aux_y + 0.9}] metal3 metal5
}
label_at vb_aux metal3 [expr {$vb_aux_x + 2}] [expr {$vb_aux_y - 0.5}] [expr {$vb_aux_x + 3}] [expr {$vb_aux_y + 0.5}]

set feed_y [expr {$strip_top - 5.0}]
lassign [place_resistor main_feed main_feed 0 $feed_y] hx hy feed_top feed_bottom
lassign [pad $feed_top 1.2] x1 y1 x2 y2
stack $x1 $y1 $x2 $y2 metal1 metal5
rect metal5 -0.8 $y1 0.8 $vb_main_y
label_at vb_main metal5 -0.8 [expr {$vss_bus_bottom}] 0.8 [expr {$vss_bus_top}]
set damp_y [expr {$feed_y - $hy - 6.0}]
lassign [place_resistor damp damp 0 $damp_y] hx hy damp_top damp_bottom
lassign $feed_bottom x1 y1 x2 y2
lassign $damp_top dx1 dy1 dx2 dy2
rect metal1 -0.5 $dy1 0.5 $y2
label_at ct_main metal1 -0.5 [expr {$dy2 + 0.3}] 0.5 [expr {$dy2 + 0.8}]
lassign [pad $damp_bottom 1.2] x1 y1 x2 y2
stack $x1 $y1 $x2 $y2 metal1 metal5
set bank_top [expr {$damp_y - $hy - 4.0}]

# MIM bank: rows centred on the axis, bottom plates joined in one met3 plane at vss
# Magic cannot stack via4 on a MIM contact, so each top plate reaches met5 through met4 tabs
# above and below the capacitor.
set unit_pitch 33.06
set row_pitch 36.0
set bank_half [expr {$bank_columns * $unit_pitch / 2.0}]
set bank_rows {}
foreach kind {centre cascode decouple snubber} {
    set left $mim($kind)
    while {$left > 0} {
        set count [expr {min($left, $bank_columns)}]
        lappend bank_rows [list $kind $count]
        set left [expr {$left - $count}]
    }
}
set band [expr {$bank_top - 6.0}]
set y [expr {$band - $row_pitch / 2.0}]
set index 0
foreach row $bank_rows {
    lassign $row kind count
    place bank_$index sky130_fd_pr__cap_mim_m3_1 0 $y w 30 l 30 nx $count ny 1
    for {set k 0} {$k < $count} {incr k} {
        set cx [expr {($k - ($count - 1) / 2.0) * $unit_pitch}]
        foreach sign {1 -1} {
            rect metal4 [expr {$cx - 15.0}] [expr {$y + $sign * 14.0}] [expr {$cx + 13.5}] [expr {$y + $sign * 16.8}]
            rect via4 [expr {$cx - 14.8}] [expr {$y + $sign * 15.3}] [expr {$cx + 13.3}] [expr {$y + $sign * 16.6}]
        }
    }
    set half_row [expr {$count * $unit_pitch / 2.0 - 0.5}]
    if {![info exists sheet($kind)]} {
        set sheet($kind) [list [expr {-$half_row}] [expr {$y + 17.0}] $half_row [expr {$y - 17.0}]]
    } else {
        lassign $sheet($kind) x1 y1 x2 y2
        set sheet($kind) [list [expr {min($x1, -$half_row)}] $y1 [expr {max($x2, $half_row)}] [expr {$y - 17.0}]]
    }
    set y [expr {$y - $row_pitch}]
    incr index
}
set bank_bottom [expr {$y + $row_pitch / 2.0}]
rect metal3 [expr {-$bank_half - 1.0}] $bank_bottom [expr {$bank_half + 1.0}] $bank_top
foreach kind {centre cascode decouple snubber} {
    lassign $sheet($kind) x1 y1 x2 y2
    rect metal5 $x1 $y1 $x2 $y2
}

# vss straps from the bus down to the plane
foreach x {20 45 70} {
    foreach sign {1 -1} {
        set x1 [expr {$sign * $x}]
        set x2 [expr {$sign * ($x + 6.0)}]
        rect metal4 $x1 $band $x2 $vss_bus_bottom
        rect via3 $x1 [expr {$band + 0.5}] $x2 [expr {$bank_top - 0.5}]
    }
}

# centre tap bypass
lassign $sheet(centre) x1 y1 x2 y2
lassign [pad $damp_bottom 1.6] px1 py1 px2 py2
rect metal5 -0.8 $py1 0.8 $y1
label_at centre_bypass metal5 -0.8 [expr {$y1 + 0.2}] 0.8 [expr {$y1 + 1.0}]

# cascode gate lines down to their bypass, and the feed from vdd
lassign $sheet(cascode) cx1 cy1 cx2 cy2
foreach side {p n} sign {1 -1} {
    lassign $gate_line($side) gx1 gx2
    rect metal5 $gx1 $cy2 $gx2 $gate_top
}
set feed_x [expr {$bank_half + 8.0}]
set feed_y [expr {($cy1 + $cy2) / 2.0}]
lassign [place_resistor cascode_feed cascode $feed_x $feed_y] hx hy rtop rbottom
lassign [pad $rtop 1.2] x1 y1 x2 y2
stack $x1 $y1 $x2 $y2 metal1 metal5
rect metal5 $cx2 [expr {$y1 - 0.2}] [expr {$feed_x + 0.8}] [expr {$y2 + 0.4}]
lassign [pad $rbottom 1.2] x1 y1 x2 y2
stack $x1 $y1 $x2 $y2 metal1 metal5

# vdd rails along the bank sides, and the snubber resistor drawn as two parallel halves under the bank
lassign $sheet(decouple) dx1 dy1 dx2 dy2
lassign $sheet(snubber) sx1 sy1 sx2 sy2
set rail_inner [expr {$bank_half + 4.0}]
set rail_outer [expr {$bank_half + 10.0}]
set snubber_y [expr {$bank_bottom - 8.0}]
set rail_bottom [expr {$snubber_y - 10.0}]
rect metal5 [expr {$feed_x - 0.8}] $dy1 [expr {$feed_x + 0.8}] [expr {$y2}]
foreach sign {1 -1} {
    rect metal5 [expr {$sign * $dx2}] $dy1 [expr {$sign * $rail_outer}] $dy2
    rect metal5 [expr {$sign * $rail_inner}] $dy1 [expr {$sign * $rail_outer}] $rail_bottom
    lassign $resistor(snubber) cell w l
    set sx [expr {$sign * ($w / 4.0 + 4.0)}]
    lassign [place_resistor snubber_$sign snubber $sx $snubber_y 2] hx hy top bottom
    lassign $top x1 y1 x2 y2
    stack $x1 $y1 $x2 $y2 metal1 metal5
    rect metal5 $x1 $y1 $x2 $sy2
    lassign $bottom x1 y1 x2 y2
    stack $x1 $y1 $x2 $y2 metal1 metal5
    rect metal5 $x1 $rail_bottom $x2 $y2
}
rect metal5 [expr {-$rail_outer}] $rail_bottom $rail_outer [expr {$rail_bottom + 3.0}]
label_at vdd metal5 -1 [expr {$dy2 + 2}] 1 [expr {$dy2 + 3}]
label_at snubber metal5 -1 [expr {$sy2 + 2}] 1 [expr {$sy2 + 3}]

write_cell igd_core
