igloo-drive supply current and reference pin with en low, no drive
.include spice/transformers.spice
.include spice/igloo_drive.spice
.param lgnd = 0.1n
vsup vsupply 0 {vdd}
.include benches/package.spice
xdut rf_in 0 rf_out en mode iref vdd vss igloo_drive
rsource rf_in 0 50
rload rf_out 0 50
ven en 0 0
vmode mode 0 0

.control
save time i(vsup) i(vref_supply) v(iref) v(vsupply)
tran 100p 300n 0 1n
write disabled.raw
.endc
.end
