igloo-drive idle current of each pair at both ends of the supply range, low-power mode, from the enable edge
.include spice/transformers.spice
.include spice/igloo_drive.spice
.param lgnd = 0.1n
vsup vsupply 0 {vdd}
.include benches/package.spice
xdut rf_in 0 rf_out en 0 iref vdd vss igloo_drive
rsource rf_in 0 50
rload rf_out 0 50
ven en 0 pwl(0 0 1n 0 1.1n {vdd})

* The deck sets vdd itself, so that both ends of the range share one run at the corner's temperature.
.control
save time v(vsupply) i(v.xdut.vsense_p) i(v.xdut.vsense_n) i(v.xdut.vsense_drv) v(xdut.vb_main) v(xdut.vb_drv)
alterparam vdd = 1.35
reset
tran 20p 300n 0 50p
write tracking_low.raw
alterparam vdd = 1.65
reset
tran 20p 300n 0 50p
write tracking_high.raw
.endc
.end
