igloo-drive common-mode impedance at the cascode drains and the driver drains, idle, both modes
.param mode_high = 0
.param inject_core = 1
.param inject_driver = 0
.include spice/transformers.spice
.include spice/igloo_drive.spice
.param lgnd = 0.1n
vsup vsupply 0 {vdd}
.include benches/package.spice
xdut rf_in 0 rf_out en mode iref vdd vss igloo_drive
rsource rf_in 0 50
rload rf_out 0 50
ven en 0 {vdd}
vmode mode 0 {mode_high*vdd}

* Equal currents flow from chip ground into both drains, so the drain voltage against chip ground,
* in volts, is the common-mode impedance of a side in ohms. The bench ground would add the
* down-bonds, which the devices do not see.
iinject_p vss xdut.outp dc 0 ac {inject_core}
iinject_n vss xdut.outn dc 0 ac {inject_core}
iinject_dp vss xdut.dp dc 0 ac {inject_driver}
iinject_dn vss xdut.dn dc 0 ac {inject_driver}

.control
ac lin 21 4.7g 4.9g
let zcm = mag(v(xdut.outp) - v(vss))
meas ac zcm_lp_ohm find zcm at=4.8g
alterparam mode_high = 1
reset
ac lin 21 4.7g 4.9g
let zcm = mag(v(xdut.outp) - v(vss))
meas ac zcm_hp_ohm find zcm at=4.8g
alterparam inject_core = 0
alterparam inject_driver = 1
reset
ac lin 21 4.7g 4.9g
let zcm = mag(v(xdut.dp) - v(vss))
meas ac zcm_driver_hp_ohm find zcm at=4.8g
alterparam mode_high = 0
reset
ac lin 21 4.7g 4.9g
let zcm = mag(v(xdut.dp) - v(vss))
meas ac zcm_driver_lp_ohm find zcm at=4.8g
.endc
.end
