set root [file dirname [file dirname [file normalize [info script]]]]
crashbackups stop
drc off
gds read $root/build/gds/igd_core.gds

# extract flat, so that every finger lands in one cell with its wiring
load igd_core
flatten igd_core_flat
load igd_core_flat
cellname delete igd_core
cellname rename igd_core_flat igd_core
select top cell

set index 1
foreach name {gp gn ct_main outp outn vb_main vb_aux ib_main vdd vss} {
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
ext2spice -o igd_core_fingers.spice
quit -noprompt
