igd_bias main output current into a stand-in for the main replica stack, enabled, 20 uA reference
.param lgnd = 0.1n
vsup vsupply 0 {vdd}
.include benches/package.spice
xbias iref ib_drv ib_main vb_aux vb_drv vb_main en_b aux_off en bias_ready vdd vss igd_bias

* enable edge at 10 ns, high-power mode
ven en 0 pwl(0 0 10n 0 10.1n {vdd})
ven_b en_b 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vaux_off aux_off 0 0

* replica stacks as drawn in igd_core and igd_driver, cascode gates at the supply, with ammeters
vsense_main ib_main main_top 0
xcascode_main main_top vdd main_drain vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 m=90
xreplica_main main_drain vb_main vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 m=12
vsense_drv ib_drv drv_top 0
xcascode_drv drv_top vdd drv_drain vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 m=48
xreplica_drv drv_drain vb_drv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=18 nf=4
xreplica_aux vb_aux vb_aux vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=10

.control
save time i(vsense_main) i(vsense_drv)
tran 1n 1u
meas tran main avg i(vsense_main) from=0.9u to=1u
meas tran drv avg i(vsense_drv) from=0.9u to=1u
let ib_main_ma = main * 1000
let ib_drv_ma = drv * 1000
print ib_main_ma ib_drv_ma
.endc
.end
