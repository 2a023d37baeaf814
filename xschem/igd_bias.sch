v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=iref}
C {devices/opin.sym} 0 40 0 0 {name=p2 lab=ib_drv}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=ib_main}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=ib_aux}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vb_drv}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=vb_main}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=en_b}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=aux_off}
C {devices/ipin.sym} 0 400 0 0 {name=p11 lab=en}
C {devices/opin.sym} 0 440 0 0 {name=p12 lab=bias_ready}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=vss}
T {reference input} 160 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M1 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 670 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 180 700 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 220 730 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 700 0 0 {name=l4 lab=vss}
T {20 uA, as long as M2} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=M2 L=2 W=8 nf=2 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 670 0 0 {name=l5 lab=reference_drain}
C {devices/lab_pin.sym} 480 700 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 520 730 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 700 0 0 {name=l8 lab=vss}
T {80 uA into the pfet diode. Its drain follows the supply, and at 2 um the current moves 2.6% from 1.35 to 1.65 V at tt against 3.7% at 1 um} 540 740 0 0 0.2 0.2 {}
T {80 uA rather than 20 so the mirror gate, which carries 250 units, recovers quickly when the output switches close} 540 770 0 0 0.2 0.2 {}
T {pfet mirror, 8 x 0.5 um and 4 uA a unit} 460 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=M3 L=0.5 W=8 nf=2 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 480 100 0 0 {name=l10 lab=pmos_gate}
C {devices/lab_pin.sym} 520 130 0 0 {name=l11 lab=diode_drain}
C {devices/lab_pin.sym} 520 100 0 0 {name=l12 lab=vdd}
T {20 units, 80 uA} 540 30 0 0 0.2 0.2 {}
T {L is 0.5 um because this kit's pfet threshold climbs with length,
and M2 must stay saturated under this diode at 1.35 V and -40 C} 540 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M4 L=0.5 W=8 nf=2 mult=70
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l14 lab=pmos_gate}
C {devices/lab_pin.sym} 820 130 0 0 {name=l15 lab=mirror_drv}
C {devices/lab_pin.sym} 820 100 0 0 {name=l16 lab=vdd}
T {70 units, ib_drv 280 uA} 840 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=M5 L=0.5 W=8 nf=2 mult=119
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l18 lab=pmos_gate}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l19 lab=mirror_main}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l20 lab=vdd}
T {119 units, ib_main 476 uA} 1140 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=M6 L=0.5 W=8 nf=2 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l22 lab=pmos_gate}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l23 lab=mirror_aux}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l24 lab=vdd}
T {10 units, ib_aux 40 uA} 1440 30 0 0 0.2 0.2 {}
T {drain switches, 2 x 0.25 um a unit} 460 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M7 L=0.25 W=2 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 270 0 0 {name=l25 lab=diode_drain}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 520 330 0 0 {name=l27 lab=pmos_gate}
C {devices/lab_pin.sym} 520 300 0 0 {name=l28 lab=vdd}
T {always on, 20 units; M3 takes its gate below it,
so the diode sees the same drain voltage as the outputs behind their switches} 540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M8 L=0.25 W=2 nf=1 mult=70
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 270 0 0 {name=l29 lab=mirror_drv}
C {devices/lab_pin.sym} 780 300 0 0 {name=l30 lab=en_b}
C {devices/lab_pin.sym} 820 330 0 0 {name=l31 lab=ib_drv}
C {devices/lab_pin.sym} 820 300 0 0 {name=l32 lab=vdd}
T {0.15 um would leak about 0.1 uA at 85 C} 840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M9 L=0.25 W=2 nf=1 mult=119
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l33 lab=mirror_main}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l34 lab=en_b}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l35 lab=ib_main}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=M11 L=0.25 W=2 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l41 lab=mirror_aux}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l42 lab=aux_off}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l43 lab=ib_aux}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l44 lab=vdd}
T {stops ib_aux while aux_off is high, which en low also sets. A second switch on en_b in series left a node between them that the supply kick at the disable edge charged to 2.1 V} 1440 540 0 0 0.2 0.2 {}
T {replica level shifts} 1800 -20 0 0 0.3 0.3 {}
T {ib_drv and ib_main feed the tops of the replica stacks in igd_driver and igd_core. Each top sits one resistor drop above its replica gate, which keeps the replica cascode saturated up to 1.65 V} 1800 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=Rshift_main W=0.69 L=2.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l45 lab=ib_main}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l46 lab=vb_main}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l47 lab=vss}
T {1.5 k, 0.2 V at 133 uA, low enough that the start-up current still reaches the main gates when the stack top nears the supply at 1.35 V} 1830 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=Rsink_main W=0.69 L=10.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l48 lab=vb_main}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l50 lab=vss}
T {5.6 k, 133 uA at vb_main} 1830 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 200 0 0 {name=Rshift_drv W=0.69 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 170 0 0 {name=l51 lab=ib_drv}
C {devices/lab_pin.sym} 2300 230 0 0 {name=l52 lab=vb_drv}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l53 lab=vss}
T {3.3 k, 0.2 V at 62 uA, enough for the smaller load on the driver's centre tap} 2330 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 400 0 0 {name=Rsink_drv W=0.69 L=26 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 370 0 0 {name=l54 lab=vb_drv}
C {devices/lab_pin.sym} 2300 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l56 lab=vss}
T {12.8 k, 62 uA at vb_drv} 2330 390 0 0 0.2 0.2 {}
T {disable} 860 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M12 L=0.15 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 670 0 0 {name=l145 lab=pmos_gate}
C {devices/lab_pin.sym} 880 700 0 0 {name=l146 lab=en}
C {devices/lab_pin.sym} 920 730 0 0 {name=l147 lab=reference_drain}
C {devices/lab_pin.sym} 920 700 0 0 {name=l148 lab=vss}
T {opens M2's drain while en is low. iref stays on its diode M1 at its working voltage, with its 20 uA from the reference source and none from vdd, so the mirror starts without first recharging iref} 940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M13 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l149 lab=pmos_gate}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l150 lab=iref}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l152 lab=vss}
T {about 1 uA from iref in every state. While M12 is open it holds the mirror gate one subthreshold gate voltage below vdd, so the gate has less to fall at the enable edge} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 870 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 880 900 0 0 {name=l186 lab=en}
C {devices/lab_pin.sym} 920 930 0 0 {name=l187 lab=mirror_drv}
C {devices/lab_pin.sym} 920 900 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l190 lab=en}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l191 lab=mirror_main}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l194 lab=en}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l195 lab=mirror_aux}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l196 lab=vdd}
T {hold the nodes between the mirror and its switches at vdd while en is low. Left alone, they rose to 1.95 V on the supply kick at the disable edge} 900 950 0 0 0.2 0.2 {}
T {start-up} 1860 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=M19 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 670 0 0 {name=l153 lab=pmos_gate}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l154 lab=bias_wait}
C {devices/lab_pin.sym} 1920 730 0 0 {name=l155 lab=boost_stack}
C {devices/lab_pin.sym} 1920 700 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 800 0 0 {name=M20 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 770 0 0 {name=l157 lab=boost_stack}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l158 lab=en}
C {devices/lab_pin.sym} 1920 830 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1920 800 0 0 {name=l160 lab=vss}
T {pull the mirror gate down from the enable edge until the bias is ready. The gate holds about 3 pF even with its devices off, so M2 alone needs some 20 ns to bring it from vdd.
The mirror overshoots meanwhile, and M14 with it, so bias_ready waits for vb_drv to pass its final value} 1940 850 0 0 0.2 0.2 {}
T {bias ready} 1760 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=M14 L=0.5 W=8 nf=2 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l162 lab=pmos_gate}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l163 lab=bias_low}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l164 lab=vdd}
T {8 units, 32 uA, and with M28 12 units, 48 uA, 0.38 of what M15 carries at the final vb_drv, so that the boost ends before vb_drv overshoots at ss, 1.35 V, -40 C. The mirror array needs a count of units that fills its three rows} 1840 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 100 0 0 {name=M28 L=0.5 W=8 nf=2 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 70 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 3280 100 0 0 {name=l214 lab=pmos_gate}
C {devices/lab_pin.sym} 3320 130 0 0 {name=l215 lab=hysteresis}
C {devices/lab_pin.sym} 3320 100 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 300 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 270 0 0 {name=l217 lab=hysteresis}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l218 lab=bias_ready}
C {devices/lab_pin.sym} 3320 330 0 0 {name=l219 lab=bias_low}
C {devices/lab_pin.sym} 3320 300 0 0 {name=l220 lab=vdd}
T {4 more units until bias_ready rises, so that bias_low snaps through the inverter threshold. Without them it hovered there for 5 ns at ss while the mirror was boosted} 3340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M15 L=0.15 W=9 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l165 lab=bias_low}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l166 lab=vb_drv}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l168 lab=vss}
T {half the driver replica, 128 uA at the final vb_drv. bias_ready rises with vb_drv 27 to 59 mV below its final value and falls again 37 to 93 mV below it.} 1840 340 0 0 0.2 0.2 {}
T {A single 4.5 um finger does not match, since the kit's model gives it 0.85 to 1.35 times a replica finger's current} 1840 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l170 lab=en}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l171 lab=bias_low}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l172 lab=vdd}
T {holds bias_low high while en is low, when M14 and M15 are both off} 2140 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=M17 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l174 lab=bias_low}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l175 lab=bias_ready}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l177 lab=bias_ready}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l178 lab=bias_low}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l180 lab=vss}
T {inverter, so that bias_ready rises quickly at ss. bias_low rests at 0.08 to 0.26 V once ready} 2440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 100 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l198 lab=bias_ready}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l199 lab=bias_wait}
C {devices/lab_pin.sym} 2720 100 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l201 lab=bias_wait}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l202 lab=bias_ready}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l204 lab=vss}
T {inverter for M19} 2740 340 0 0 0.2 0.2 {}
