igloo-drive quiescent power and idle swing, no drive
.param mode_high = 0
.include spice/transformers.spice
.include spice/igloo_drive.spice
.param lgnd = 0.1n
vsup vsupply 0 {vdd}
.include benches/package.spice
xdut rf_in 0 rf_out en mode iref vdd vss igloo_drive
rsource rf_in 0 50
rload rf_out 0 50
ven en 0 pwl(0 0 10n 0 10.1n {vdd})
vmode mode 0 pwl(0 0 10n 0 10.1n {mode_high*vdd})

* idle_dbv is floored at 1 nV (-180 dBV), because a swing of exactly zero has no value in dB
.control
save time v(rf_out) v(iref) i(vsup) v(vsupply) i(v.xdut.vsense_p) i(v.xdut.vsense_n) i(v.xdut.vsense_drv) v(xdut.gp_drv) v(xdut.gn_drv) v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn) v(xdut.outp) v(xdut.outn) v(xdut.xcore.cascode_gate)
tran 10p 200n 0 20p
write quiescent_lp.raw
alterparam mode_high = 1
reset
tran 10p 200n 0 20p
write quiescent_hp.raw
.endc
.end
