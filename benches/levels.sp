igloo-drive input levels of en and mode, each ramped up and down over 2 us with no drive
.include spice/transformers.spice
.include spice/igloo_drive.spice
.param lgnd = 0.1n
vsup vsupply 0 {vdd}
.include benches/package.spice
xdut rf_in 0 rf_out en mode iref vdd vss igloo_drive
rsource rf_in 0 50
rload rf_out 0 50

* en ramps with mode high, then mode ramps with en high
ven en 0 pwl(0 0 0.1u 0 2.1u {vdd} 2.3u {vdd} 4.3u 0 4.4u 0 4.5u {vdd})
vmode mode 0 pwl(0 {vdd} 4.5u {vdd} 4.6u 0 4.8u 0 6.8u {vdd} 7u {vdd} 9u 0)

.control
save time v(en) v(mode) v(vdd) v(xdut.vb_main) v(xdut.vb_aux)
tran 1n 9.1u 0 2n
write levels.raw
.endc
.end
