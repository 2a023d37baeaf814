set root [file dirname [file dirname [file normalize [info script]]]]
set cell $env(CELL)
crashbackups stop
drc off
gds read $root/build/gds/$cell.gds
load $cell
select top cell

# ports in the schematic's order, with their direction from its pin list
set handle [open $root/build/xschem/$cell.spice]
set ports {}
set direction {}
while {[gets $handle line] >= 0} {
    if {[string match -nocase ".subckt $cell *" $line]} {
        set ports [lrange $line 2 end]
    } elseif {[string match "*.PININFO *" $line]} {
        foreach pin [lrange $line 1 end] {
            lassign [split $pin :] name kind
            dict set direction $name [dict get {I input O output B inout} $kind]
        }
        break
    }
}
close $handle
if {$ports eq ""} {
    puts "no subcircuit $cell in the schematic netlist"
    quit -noprompt
}

set index 1
foreach name $ports {
    findlabel $name
    port make $index
    port class [dict get $direction $name]
    if {$name eq "vdd"} {
        port use power
    } elseif {$name eq "vss"} {
        port use ground
    } else {
        port use signal
    }
    incr index
}

# every metal that is no pin is covered by one obstruction per layer
property LEFclass BLOCK
file mkdir $root/build/lef
lef write $root/build/lef/$cell.lef -hide
quit -noprompt
