v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=en}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=mode}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=en_b}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=aux_off}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vb_drv}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vb_main}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=vb_aux}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vss}
T {inverter} 160 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=en_b}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {twice M2 for even edges} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 270 0 0 {name=l5 lab=en_b}
C {devices/lab_pin.sym} 180 300 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 220 330 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l8 lab=vss}
T {en_b loads about 0.2 pF of switch gates} 240 340 0 0 0.2 0.2 {}
T {nand} 560 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 620 130 0 0 {name=l11 lab=aux_off}
C {devices/lab_pin.sym} 620 100 0 0 {name=l12 lab=vdd}
T {light load} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 100 0 0 {name=l14 lab=mode}
C {devices/lab_pin.sym} 920 130 0 0 {name=l15 lab=aux_off}
C {devices/lab_pin.sym} 920 100 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 270 0 0 {name=l17 lab=aux_off}
C {devices/lab_pin.sym} 580 300 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 620 330 0 0 {name=l19 lab=nand_stack}
C {devices/lab_pin.sym} 620 300 0 0 {name=l20 lab=vss}
T {stacked pair} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 470 0 0 {name=l21 lab=nand_stack}
C {devices/lab_pin.sym} 580 500 0 0 {name=l22 lab=mode}
C {devices/lab_pin.sym} 620 530 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 500 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 470 0 0 {name=l37 lab=nand_stack}
C {devices/lab_pin.sym} 800 530 0 0 {name=l38 lab=vss}
T {about 130 fF. With en and mode falling together both stack devices open at once, and their gate overlap pulled the bare node to -0.31 V while aux_off rose with the supply kick, 2.1 V across M5} 830 490 0 0 0.2 0.2 {}
T {bias pull-downs} 1160 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l25 lab=vb_drv}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l26 lab=en_b}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l28 lab=vss}
T {holds the replica within a mV of vss and leaks pA when off} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l29 lab=vb_main}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l30 lab=en_b}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l33 lab=vb_aux}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l34 lab=aux_off}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l36 lab=vss}
T {on aux_off} 1840 340 0 0 0.2 0.2 {}
