v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=gp}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=gn}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=ct_main}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vb_main}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=vb_aux}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=ib_main}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vss}
T {cascode pair} 280 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=Mcascode_p L=0.5 W=5 nf=1 mult=1600
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=cascode_gate}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=source_p}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {carries the 100 mA peak a side at ss, 1.35 V, -40 C with its gate at vdd} 340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=Mcascode_n L=0.5 W=5 nf=1 mult=1600
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=cascode_gate}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 lab=source_n}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=vss}
T {main pair} 280 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mmain_p L=0.15 W=4 nf=1 mult=225
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 0 {name=l9 lab=source_p}
C {devices/lab_pin.sym} 280 300 0 0 {name=l10 lab=gp}
C {devices/lab_pin.sym} 320 330 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l12 lab=vss}
T {6.3 mA idle at tt, class AB, wide enough to stay out of deep triode at the current peak} 340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=Mmain_n L=0.15 W=4 nf=1 mult=225
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 270 0 0 {name=l13 lab=source_n}
C {devices/lab_pin.sym} 680 300 0 0 {name=l14 lab=gn}
C {devices/lab_pin.sym} 720 330 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 720 300 0 0 {name=l16 lab=vss}
T {auxiliary pair} 280 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Maux_p L=0.15 W=5 nf=1 mult=108
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 0 {name=l17 lab=source_p}
C {devices/lab_pin.sym} 280 600 0 0 {name=l18 lab=aux_gate_p}
C {devices/lab_pin.sym} 320 630 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=l20 lab=vss}
T {class C, the load-pull optimum at ss, 1.35 V, 85 C (doc/load_pull.rst)} 340 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=Maux_n L=0.15 W=5 nf=1 mult=108
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 570 0 0 {name=l21 lab=source_n}
C {devices/lab_pin.sym} 680 600 0 0 {name=l22 lab=aux_gate_n}
C {devices/lab_pin.sym} 720 630 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 600 0 0 {name=l24 lab=vss}
T {auxiliary gate coupling and bias} 1000 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=Ccoupling_p model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l25 lab=aux_gate_p}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l26 lab=gp}
T {1.8 pF, about twice the auxiliary gate, small enough to charge quickly from vb_aux} 1020 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=Ccoupling_n model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l27 lab=aux_gate_n}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l28 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=Raux_p W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l29 lab=vb_aux}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l30 lab=aux_gate_p}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l31 lab=vss}
T {2 k, fifteen times the gate reactance} 1620 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 600 0 0 {name=Raux_n W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 570 0 0 {name=l32 lab=vb_aux}
C {devices/lab_pin.sym} 1900 630 0 0 {name=l33 lab=aux_gate_n}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l34 lab=vss}
T {replicas and centre tap feed} 1000 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=Mreplica_main L=0.15 W=4 nf=1 mult=12
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l35 lab=replica_drain}
C {devices/lab_pin.sym} 980 300 0 0 {name=l36 lab=vb_main}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l38 lab=vss}
T {1:18.75 of a main device, about 330 uA at tt} 1040 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=Mreplica_aux L=0.15 W=5 nf=1 mult=10
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l39 lab=vb_aux}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l40 lab=vb_aux}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l42 lab=vss}
T {40 uA is sub-threshold, so the auxiliary pair idles off, and 40 uA charges the coupling in tens of ns} 1340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=Rmain_feed W=1.41 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l43 lab=vb_main}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l44 lab=ct_main}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l45 lab=vss}
T {0.5 k, 2 ns with the centre tap bypass} 1620 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1900 300 0 0 {name=Rcentre_damp W=10 L=1 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l46 lab=ct_main}
C {devices/lab_pin.sym} 1900 330 0 0 {name=l47 lab=centre_bypass}
T {5 ohm damps the centre tap common mode} 1920 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 300 0 0 {name=Ccentre model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l48 lab=centre_bypass}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l49 lab=vss}
T {3.6 pF centre tap bypass} 2220 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 300 0 0 {name=Mreplica_cascode L=0.5 W=5 nf=1 mult=90
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 270 0 0 {name=l63 lab=ib_main}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l64 lab=cascode_gate}
C {devices/lab_pin.sym} 2520 330 0 0 {name=l65 lab=replica_drain}
C {devices/lab_pin.sym} 2520 300 0 0 {name=l66 lab=vss}
T {on cascode_gate, the main cascode's finger at about its current density, so that the replica drain sits at the main drains at any supply} 2540 200 0 0 0.2 0.2 {}
T {cascode gate feed and bypass} 1000 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=Rcascode_feed W=5.73 L=1.52 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l51 lab=cascode_gate}
C {devices/lab_pin.sym} 980 0 0 0 {name=l52 lab=vss}
T {150 ohm, so the gate recovers in 10 ns from the dip that the cascode sources couple in at enable} 1020 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=Ccascode model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l53 lab=cascode_gate}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l54 lab=vss}
T {19.8 pF, 1.7 ohm at 4.8 GHz where the common mode sits} 1320 -100 0 0 0.2 0.2 {}
T {output tuning} 1600 -140 0 0 0.3 0.3 {}
T {no tuning MIM, the cascode drains alone resonate T3 near 2.4 GHz at 45 ohm} 1620 -100 0 0 0.2 0.2 {}
T {supply decoupling} 1000 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=Cdecouple model=cap_mim_m3_1 W=30 L=30 MF=56 spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l58 lab=vss}
T {100 pF} 1020 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1300 900 0 0 {name=Rsnubber W=32 L=2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l60 lab=snubber}
T {3 ohm, Q near 1 with the 1 nH bond wire} 1320 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=Csnubber model=cap_mim_m3_1 W=30 L=30 MF=111 spiceprefix=X}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l61 lab=snubber}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l62 lab=vss}
T {200 pF snubber} 1620 800 0 0 0.2 0.2 {}
T {RF devices and their replicas are one finger repeated by mult, not nf fingers, so that each finger keeps the kit's own body resistors as in the extracted layout and each replica biases its pair as drawn} 0 -250 0 0 0.2 0.2 {}
