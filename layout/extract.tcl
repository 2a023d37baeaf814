set root [file dirname [file dirname [file normalize [info script]]]]
set cell $env(CELL)
crashbackups stop
drc off
gds read $root/build/gds/$cell.gds

# ports in the schematic's order
set handle [open $root/build/xschem/$cell.spice]
set ports {}
while {[gets $handle line] >= 0} {
    if {[string match -nocase ".subckt $cell *" $line]} {
        set ports [lrange $line 2 end]
        break
    }
}
close $handle
if {$ports eq ""} {
    puts "no subcircuit $cell in the schematic netlist"
    quit -noprompt
}

# extract flat, so that every finger lands in one cell with its wiring
load $cell
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
select top cell

set index 1
foreach name $ports {
    findlabel $name
    port make $index
    incr index
}

file mkdir $root/build/extracted
cd $root/build/extracted
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice scale off
ext2spice merge none
ext2spice -o ${cell}_fingers.spice

# ext2spice breaks a port list longer than 80 characters, and the build reads it as one line
set handle [open ${cell}_fingers.spice]
set text [read $handle]
close $handle
set handle [open ${cell}_fingers.spice w]
puts -nonewline $handle [string map [list "\n+" ""] $text]
close $handle
quit -noprompt
