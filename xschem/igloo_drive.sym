v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path igloo_drive.sym]]/../spice/igloo_drive.spice])"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 120 0 140 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=rf_in dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=rf_in_ret dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=rf_out dir=out}
B 5 -142.5 57.5 -137.5 62.5 {name=en dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=mode dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=iref dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
T {rf_in} -115 -67 0 0 0.15 0.15 {}
T {rf_in_ret} -115 -27 0 0 0.15 0.15 {}
T {iref} -115 13 0 0 0.15 0.15 {}
T {en} -115 53 0 0 0.15 0.15 {}
T {mode} -115 73 0 0 0.15 0.15 {}
T {rf_out} 115 -7 0 1 0.15 0.15 {}
T {vdd} 5 -97 0 0 0.15 0.15 {}
T {vss} 5 83 0 0 0.15 0.15 {}
