igloo-drive common-mode impedance at the cascode drains and the driver drains, idle, both modes
.param mode_high = 0
.param inject_core = 1
.param inject_driver = 0
.include spice/transformers.spice
.include spice/igloo_drive.spice
.include benches/supply.spice
xdut rf_in rf_out en mode iref vdd 0 igloo_drive
rsource rf_in 0 50
rload rf_out 0 50
ven en 0 {vdd}
vmode mode 0 {mode_high*vdd}

* equal currents into both drains, so v(outp) in volts is the common-mode impedance of a side in ohms
iinject_p 0 xdut.outp dc 0 ac {inject_core}
iinject_n 0 xdut.outn dc 0 ac {inject_core}
iinject_dp 0 xdut.dp dc 0 ac {inject_driver}
iinject_dn 0 xdut.dn dc 0 ac {inject_driver}

.control
ac lin 21 4.7g 4.9g
meas ac zcm_lp_ohm find vm(xdut.outp) at=4.8g
alterparam mode_high = 1
reset
ac lin 21 4.7g 4.9g
meas ac zcm_hp_ohm find vm(xdut.outp) at=4.8g
alterparam inject_core = 0
alterparam inject_driver = 1
reset
ac lin 21 4.7g 4.9g
meas ac zcm_driver_hp_ohm find vm(xdut.dp) at=4.8g
alterparam mode_high = 0
reset
ac lin 21 4.7g 4.9g
meas ac zcm_driver_lp_ohm find vm(xdut.dp) at=4.8g
.endc
.end
