igloo-drive s-parameters, both modes, schematic copies of every cell
.param mode_high = 0
.include spice/transformers.spice
.include build/sch/igloo_drive_sch.spice
.param lgnd = 0.1n
vsup vsupply 0 {vdd}
.include benches/package.spice
xdut rf_in 0 rf_out en mode iref vdd vss igloo_drive_sch
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50
ven en 0 {vdd}
vmode mode 0 {mode_high*vdd}

* a wide sweep for stability and a fine one across the band for gain and flatness
.control
sp dec 100 0.1g 10g
write sparam_lp.raw
sp lin 51 2.2g 2.7g
write sparam_band_lp.raw
alterparam mode_high = 1
reset
sp dec 100 0.1g 10g
write sparam_hp.raw
sp lin 51 2.2g 2.7g
write sparam_band_hp.raw
.endc
.end
