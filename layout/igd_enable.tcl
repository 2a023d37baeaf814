# device sizes, um: cell, finger width, length, fingers
set device(inverter_p) {sky130_fd_pr__pfet_01v8 4 0.15 1}
set device(inverter_n) {sky130_fd_pr__nfet_01v8 2 0.15 1}
set device(nand_p)     {sky130_fd_pr__pfet_01v8 2 0.15 1}
set device(nand_n)     {sky130_fd_pr__nfet_01v8 2 0.15 1}
set device(pulldown)   {sky130_fd_pr__nfet_01v8 1 0.15 1}
set mim(nand_stack)    8
set gap 0.6

source [file join [file dirname [file normalize [info script]]] common.tcl]
begin_cell igd_enable

# nfet row on the vss rail, pfet row on the vdd rail above the tracks
# The pfet row lands on the upper tracks and the nfet row on the lower ones, so that no two stubs
# meet, and a met4 link joins the two tracks of a net that both rows use.
set nfets {m2 m5 m6 m7 m8 m9}
set pfets {m1 m3 m4}
set n_right [device_row $nfets {inverter_n nand_n nand_n pulldown pulldown pulldown} $gap 0]
set lower_y [expr {[devices_top $nfets] + 1.0}]
set lower_nets {en mode en_b aux_off nand_stack vb_drv vb_main vb_aux}
set upper_nets {en mode en_b aux_off}
set lower [channel $lower_nets $lower_y]
set upper_y [expr {$lower_y + [llength $lower_nets] * 0.8}]
set p_rail [expr {$upper_y + ([llength $upper_nets] - 1) * 0.8 + 1.2}]
set p_right [device_row $pfets {inverter_p nand_p nand_p} $gap $p_rail]
set upper [channel $upper_nets $upper_y]

# nfet wiring
device_tie $dev(m2) 0
device_stripe $dev(m2) 1 [dict get $lower en_b]
device_gate $dev(m2) left [dict get $lower en]
device_stripe $dev(m5) 0 [dict get $lower nand_stack]
device_stripe $dev(m5) 1 [dict get $lower aux_off]
device_gate $dev(m5) left [dict get $lower en]
device_tie $dev(m6) 0
device_stripe $dev(m6) 1 [dict get $lower nand_stack]
device_gate $dev(m6) left [dict get $lower mode]
foreach name {m7 m8 m9} net {vb_drv vb_main vb_aux} gate {en_b en_b aux_off} {
    device_tie $dev($name) 0
    device_stripe $dev($name) 1 [dict get $lower $net]
    device_gate $dev($name) left [dict get $lower $gate]
}

# pfet wiring, in one well
foreach name $pfets net {en_b aux_off aux_off} gate {en en mode} {
    device_tie $dev($name) 0
    device_stripe $dev($name) 1 [dict get $upper $net]
    device_gate $dev($name) left [dict get $upper $gate]
}
well $pfets

# links between the upper and lower tracks
set x 1.0
foreach net $upper_nets {
    column $x [expr {[dict get $lower $net] - 0.3}] [expr {[dict get $upper $net] + 0.3}] \
        [list [dict get $lower $net] [dict get $upper $net]]
    set x [expr {$x + 1.4}]
}

# nand_stack MIM beside the pfet row
# The upper tracks stop short of it, since a MIM keeps 1.34 um from other met3. Its bottom plate
# reaches the vss rail beyond the nfet row through its own met4 edge.
set plate_half [expr {$mim(nand_stack) / 2.0 + 0.93}]
set mim_x [expr {max($p_right + 2.0 + $plate_half, $n_right + 1.0 - $plate_half)}]
set mim_y [expr {$p_rail - 0.4 + $mim(nand_stack) / 2.0 + 0.2}]
place nand_stack sky130_fd_pr__cap_mim_m3_1 $mim_x $mim_y w $mim(nand_stack) l $mim(nand_stack)
set y [dict get $lower nand_stack]
column [expr {$mim_x - 3.0}] [expr {$y - 0.3}] $mim_y [list $y]
set edge [expr {$mim_x + $plate_half - 0.26}]
rect metal4 [expr {$edge - 0.4}] -0.25 [expr {$edge + 0.24}] [expr {$mim_y + 3.0}]
stack [expr {$edge - 0.4}] -0.25 [expr {$edge + 0.24}] 0.25 metal1 metal4

# rails and ports at the left edge
rect metal1 0 -0.16 [expr {max($n_right, $edge + 0.5)}] 0.16
rect metal1 0 [expr {$p_rail - 0.16}] $p_right [expr {$p_rail + 0.16}]
label_at vss metal1 0 -0.16 1.0 0.16
label_at vdd metal1 0 [expr {$p_rail - 0.16}] 1.0 [expr {$p_rail + 0.16}]
foreach net {en mode en_b aux_off vb_drv vb_main vb_aux} {
    set y [dict get $lower $net]
    reach $y 0.4
    label_at $net metal3 0 [expr {$y - 0.23}] 1.0 [expr {$y + 0.23}]
}
draw_tracks

write_cell igd_enable
