v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=gp}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=gn}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=dp}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=dn}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=ct_drv}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vd_drv}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=vb_drv}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=ib_drv}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=en_b}
C {devices/ipin.sym} 0 440 0 0 {name=p12 lab=bias_ready}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=vss}
T {driver pair} 260 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=4.5 nf=1 mult=34
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=dp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {about 2.7 mA at 0.8 V gate; the gain at 1.35 V and 85 C needs this width once T1's step-up is cut to 1.2} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=4.5 nf=1 mult=34
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 lab=dn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=gn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {its own instance for mismatch} 540 60 0 0 0.2 0.2 {}
T {bias} 860 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M3 L=0.15 W=4.5 nf=1 mult=4
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l9 lab=replica_drain}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=vb_drv}
C {devices/lab_pin.sym} 920 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
T {1:8.5 of a driver device, about 210 uA at tt} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=0.69 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=vb_drv}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=ct_drv}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=vss}
T {2 k, keeps the centre-tap signal off the replica and settles the tap in 20 ns} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1400 0 0 0 {name=R2 W=1 L=1 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l16 lab=ct_drv}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l17 lab=ct_bypass}
T {48 ohm, near the 46 ohm of the tap ringing at 1.9 GHz} 1430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l18 lab=ct_bypass}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l19 lab=vss}
T {1.8 pF, common-mode ground at the centre tap} 1630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 0 0 0 {name=Mreplica_cascode L=0.5 W=5 nf=1 mult=48
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l190 lab=ib_drv}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l192 lab=replica_drain}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l193 lab=vss}
T {thick oxide with its gate on vdd, so that the replica drain moves with the supply as the driver drains do} 2240 -10 0 0 0.2 0.2 {}
T {drain feed} 260 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R3 W=5.73 L=5 model=res_high_po spiceprefix=X mult=7}
C {devices/lab_pin.sym} 300 270 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 300 330 0 0 {name=l21 lab=vd_drv}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 lab=vss}
T {the drop grows with the class AB current, so at 1.65 V and 6 dBm the drains clip before the main gates reach 1.95 V} 330 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 500 300 0 0 {name=R4 W=2 L=1 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l23 lab=vd_drv}
C {devices/lab_pin.sym} 500 330 0 0 {name=l24 lab=vd_bypass}
T {24 ohm, damps the ring of the tap with C2} 530 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=l25 lab=vd_bypass}
C {devices/lab_pin.sym} 700 330 0 0 {name=l26 lab=vss}
T {14.6 pF, holds the tap while the drive current stops at the disable edge} 730 290 0 0 0.2 0.2 {}
T {neutralisation and tuning} 860 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C3 model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l27 lab=dp}
C {devices/lab_pin.sym} 900 330 0 0 {name=l28 lab=gn}
T {37 fF, the driver's gate-drain capacitance} 930 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=C4 model=cap_mim_m3_1 W=4.15 L=4.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l29 lab=dn}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l30 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=C5 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l31 lab=gp}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l32 lab=gn}
T {about 130 fF across the secondary, with the drawn gate wiring tunes T1 so that the gate swing rises across the band against the interstage's fall at ss} 1330 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 300 0 0 {name=R5 W=1.41 L=4.28 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l33 lab=gp}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l34 lab=gn}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l35 lab=vss}
T {1.26 kohm, with the primary shunt takes the drive that T1 used to reflect, so the gate swing at 6 dBm is 0.69 V at ff, 1.65 V, -40 C} 1530 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=C6 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l36 lab=dp}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l37 lab=dn}
T {about 15 fF, trims the primary, since the drawn drain wiring carries most of its tuning} 1730 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 300 0 0 {name=R6 W=5.73 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l38 lab=dp}
C {devices/lab_pin.sym} 1900 330 0 0 {name=l39 lab=dn}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l40 lab=vss}
T {about 200 ohm, lowers the interstage Q so that ss stays within the flatness row with the input matched} 1930 290 0 0 0.2 0.2 {}
T {gate short} 260 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M4 L=0.15 W=5 nf=1 mult=24
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 0 {name=l41 lab=gp}
C {devices/lab_pin.sym} 280 600 0 0 {name=l42 lab=short_gate}
C {devices/lab_pin.sym} 320 630 0 0 {name=l43 lab=ct_drv}
C {devices/lab_pin.sym} 320 600 0 0 {name=l44 lab=vss}
T {about 7 ohm to the bypassed tap, against the lower-impedance T1 secondary} 240 660 0 0 0.2 0.2 {}
T {each gate is shorted to the centre tap, not to the other gate, so that an open switch sees one side's swing} 240 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 600 0 0 {name=M8 L=0.15 W=5 nf=1 mult=24
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 570 0 0 {name=l70 lab=gn}
C {devices/lab_pin.sym} 420 600 0 0 {name=l71 lab=short_gate}
C {devices/lab_pin.sym} 460 630 0 0 {name=l72 lab=ct_drv}
C {devices/lab_pin.sym} 460 600 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M5 L=0.15 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l46 lab=en_inverted}
C {devices/lab_pin.sym} 620 630 0 0 {name=l47 lab=short_gate}
C {devices/lab_pin.sym} 620 600 0 0 {name=l48 lab=vdd}
T {closes the short within a nanosecond of the disable edge} 540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=R7 W=0.35 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 570 0 0 {name=l49 lab=short_gate}
C {devices/lab_pin.sym} 900 630 0 0 {name=l50 lab=release}
C {devices/lab_pin.sym} 880 600 0 0 {name=l51 lab=vss}
T {5 k, with C7 about 8 ns from bias_ready, so that ct_drv, which trails vb_drv through R1 and C1, has mostly risen before the gates are let go} 930 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=C7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l52 lab=short_gate}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l53 lab=vdd}
T {1 pF to vdd rather than vss, so that short_gate rises with a supply ramp before any logic works} 1130 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l55 lab=en_b}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l56 lab=en_inverted}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l57 lab=vdd}
T {drives the pull-up gate only} 1240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l58 lab=en_inverted}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l59 lab=en_b}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l61 lab=vss}
T {inverter pull-down} 1440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l75 lab=bias_ready}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l76 lab=short_gate}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l77 lab=vdd}
T {holds the short closed until igd_bias reports vb_drv near its final value, at power-up too} 1640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l78 lab=release}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l79 lab=bias_ready}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l81 lab=vss}
T {releases the short once the bias is ready. bias_ready is held low while en is low, so no series device on en is needed,
and a stack of two left a node that the disable edge pulled below vss} 1940 720 0 0 0.2 0.2 {}
T {RF devices and the replica are one finger repeated by mult, not nf fingers, so that each finger keeps the kit's own body resistors as in the extracted layout and the replica biases the pair as drawn} 0 -250 0 0 0.2 0.2 {}
