igloo-drive high-power drive at 3 dBm available
.param drive_dbm = 3
.include spice/transformers.spice
.include spice/igloo_drive.spice
.param lgnd = 0.1n
vsup vsupply 0 {vdd}
.include benches/package.spice
xdut rf_in 0 rf_out en mode iref vdd vss igloo_drive
.include benches/source.spice
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
vmode mode 0 pwl(0 0 1n 0 1.1n {vdd})

.control
save time v(emf) v(rf_out) i(vsup) v(vsupply) v(xdut.gp_drv) v(xdut.gn_drv) v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn) v(xdut.outp) v(xdut.outn) i(v.xdut.vsense_p) i(v.xdut.vsense_n) v(xdut.xcore.source_p) v(xdut.xcore.source_n) v(xdut.xcore.cascode_gate)
tran 1p 58.334n 0 2p
write drive.raw
.endc
.end
