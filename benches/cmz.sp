igloo-drive common-mode impedance at the cascode drains, idle, both modes
.param mode_high = 0
.include spice/transformers.spice
.include spice/igloo_drive.spice
.include benches/supply.spice
xdut rf_in rf_out en mode iref vdd 0 igloo_drive
rsource rf_in 0 50
rload rf_out 0 50
ven en 0 {vdd}
vmode mode 0 {mode_high*vdd}

* equal currents into both drains, so v(outp) in volts is the common-mode impedance of a side in ohms
iinject_p 0 xdut.outp dc 0 ac 1
iinject_n 0 xdut.outn dc 0 ac 1

.control
ac lin 21 4.7g 4.9g
meas ac zcm_lp_ohm find vm(xdut.outp) at=4.8g
alterparam mode_high = 1
reset
ac lin 21 4.7g 4.9g
meas ac zcm_hp_ohm find vm(xdut.outp) at=4.8g
.endc
.end
