igloo-drive return ratio of the two replica bias loops, Tian's method, low-power mode
.param loop_v_main = 0 loop_i_main = 0 loop_v_drv = 0 loop_i_drv = 0
.include spice/transformers.spice
.include spice/igloo_drive.spice
.param lgnd = 0.1n
vsup vsupply 0 {vdd}
.include benches/package.spice
rsource rf_in 0 50
rload rf_out 0 50
ven en 0 {vdd}

* the top level of spice/igloo_drive.spice, opened at the top of each replica stack
* Each loop is broken between igd_bias and the stack by a probe source, and a current is injected
* on the bias side. One run drives the probe and one the injection, for each loop in turn.
cpad_in rf_in 0 0.18p
cpad_in_edge rf_in vss 20f
cpad_in_ret 0 vss 0.35p
xt1 rf_in 0 gp_drv ct_drv gn_drv igd_xfmr_se_ct l1=3.95n l2=11.98n
xterm rf_in 0 vss sky130_fd_pr__res_high_po w=5.73 l=1.06
vloop_drv ib_drv ib_drv_stack dc 0 ac {loop_v_drv}
iloop_drv 0 ib_drv dc 0 ac {loop_i_drv}
xdriver gp_drv gn_drv dp dn ct_drv vd_drv vb_drv ib_drv_stack en_b bias_ready vdd vss igd_driver
vsense_drv vd_drv t2_ct 0
xt2 dp t2_ct dn gp ct_main gn igd_xfmr_ct_ct l1=4.89n l2=4.41n
vloop_main ib_main ib_main_stack dc 0 ac {loop_v_main}
iloop_main 0 ib_main dc 0 ac {loop_i_main}
xcore gp gn ct_main outp outn vb_main vb_aux ib_main_stack vdd vss igd_core
vsense_p t3_p outp 0
vsense_n t3_n outn 0
xoutput t3_p t3_ct t3_n rf_out vss igd_output
xcentre t3_ct vdd vss igd_centre_feed
xbias iref ib_drv ib_main vb_aux vb_drv vb_main en_b aux_off en bias_ready vdd vss igd_bias
xenable en 0 en_b aux_off vb_drv vb_main vb_aux vdd vss igd_enable

.control
save v(ib_main) i(vloop_main) v(ib_drv) i(vloop_drv)
alterparam loop_v_main = 1
reset
ac dec 40 1k 10g
write loop_main_voltage.raw
alterparam loop_v_main = 0
alterparam loop_i_main = 1
reset
ac dec 40 1k 10g
write loop_main_current.raw
alterparam loop_i_main = 0
alterparam loop_v_drv = 1
reset
ac dec 40 1k 10g
write loop_drv_voltage.raw
alterparam loop_v_drv = 0
alterparam loop_i_drv = 1
reset
ac dec 40 1k 10g
write loop_drv_current.raw
.endc
.end
