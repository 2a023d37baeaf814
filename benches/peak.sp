igloo-drive device stress at 6 dBm, power-up, disabled, enable edge, low and high power, mode edges, and disable with mode falling
.param drive_dbm = 6
.include spice/transformers.spice
.include spice/igloo_drive.spice
.param lgnd = 0.1n
vsup vsupply 0 pwl(0 0 20n 0 30n {vdd})
.include benches/package.spice
xdut rf_in 0 rf_out en mode iref vdd vss igloo_drive
.include benches/source.spice

* en rises with the supply, with the drive already present
ven en 0 pwl(0 0 20n 0 30n {vdd} 110n {vdd} 110.1n 0 150n 0 150.1n {vdd} 330n {vdd} 330.1n 0)
* mode falls with en at the disable edge, as a host that powers down from high power would drive them
vmode mode 0 pwl(0 0 220n 0 220.1n {vdd} 290n {vdd} 290.1n 0 310n 0 310.1n {vdd} 330n {vdd} 330.1n 0)

* output is interpolated onto a 10 ps grid to keep the raw file near 80 MB, which can read a
* 2.4 GHz peak low by about 0.3 %
.options interp
.control
save all
tran 10p 370n 0 4p
write peak.raw
.endc
.end
