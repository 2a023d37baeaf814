igd_core idle current of the main pair, core alone on T3
.param aux_bias = 40u
.include spice/transformers.spice
.include spice/igloo_drive.spice
.param lgnd = 0.1n
vsup vsupply 0 {vdd}
.include benches/package.spice
xcore gp gn ct_main outp outn vb_main vb_aux ib_main vdd vss igd_core

* T3 with its tuning, pad, load, centre-tap trap and feed as at the top level, with ammeters on its primary halves
vsense_p t3_p outp 0
vsense_n t3_n outn 0
xoutput t3_p t3_ct t3_n rf_out vss igd_output
xcentre t3_ct vdd vss igd_centre_feed
rload rf_out 0 50

* bias currents and gate feed
* The main bias current enters the top of the replica stack, and two bench resistors hold vb_main
* below it as the level shift of igd_bias does.
ibias_main vsupply ib_main 476u
rbias_main vsupply ib_main 10meg
rshift_main ib_main vb_main 1.5k
rsink_main vb_main 0 5.6k
ibias_aux vsupply vb_aux {aux_bias}
rbias_aux vsupply vb_aux 10meg
vgate_p gp ct_main 0
vgate_n gn ct_main 0

* The package file also feeds iref, which has no diode here, so a resistor sinks it.
rref_load iref 0 10k

* The drain ammeters carry both pairs. The auxiliary pair idles sub-threshold, about 3% of the
* total at tt, so iq_main_ma is taken in a second run with the auxiliary bias current stopped,
* and iq_drains_ma keeps the total with both biases.
.control
save time i(vsense_p) i(vsense_n)
tran 20p 100n
let drains = i(vsense_p) + i(vsense_n)
meas tran both avg drains from=80n to=100n
let iq_drains_ma = both * 1000
print iq_drains_ma
alterparam aux_bias = 0
reset
tran 20p 100n
let drains = i(vsense_p) + i(vsense_n)
meas tran main avg drains from=80n to=100n
let iq_main_ma = main * 1000
print iq_main_ma
.endc
.end
