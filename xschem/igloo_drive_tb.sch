v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IGLOO-DRIVE in its package, high-power mode at 3 dBm} 120 -260 0 0 0.4 0.4 {}
C {igloo_drive.sym} 400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l1 lab=rf_in}
C {devices/lab_pin.sym} 260 -20 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 260 20 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 260 60 0 0 {name=l4 lab=en}
C {devices/lab_pin.sym} 260 80 0 0 {name=l5 lab=mode}
C {devices/lab_pin.sym} 540 0 0 1 {name=l6 lab=rf_out}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 400 120 0 0 {name=l8 lab=vss}
C {devices/code_shown.sym} 660 -220 0 0 {name=bench
only_toplevel=true
value="tcleval(
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include [file normalize [file dirname [abs_sym_path igloo_drive.sym]]/../spice/transformers.spice]
.include [file normalize [file dirname [abs_sym_path igloo_drive.sym]]/../build/xschem/igd_driver.spice]
.include [file normalize [file dirname [abs_sym_path igloo_drive.sym]]/../build/xschem/igd_core.spice]
.include [file normalize [file dirname [abs_sym_path igloo_drive.sym]]/../build/xschem/igd_bias.spice]
.include [file normalize [file dirname [abs_sym_path igloo_drive.sym]]/../build/xschem/igd_enable.spice]
.param vdd = 1.5 lgnd = 0.1n drive_dbm = 3
.temp 27
vsup vsupply 0 \{vdd\}
.include [file normalize [file dirname [abs_sym_path igloo_drive.sym]]/../benches/package.spice]
.include [file normalize [file dirname [abs_sym_path igloo_drive.sym]]/../benches/source.spice]
ven en 0 pwl(0 0 1n 0 1.1n \{vdd\})
vmode mode 0 pwl(0 0 1n 0 1.1n \{vdd\})
.control
tran 1p 58.334n 0 2p
meas tran output_rms rms v(rf_out) from=50n to=58.334n
.endc
)"}
