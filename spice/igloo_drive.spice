* igloo_drive: lumped transformers and pads around the four leaf cells

* output transformer with its tuning and pad
.subckt igd_output t3_p t3_ct t3_n rf_out vss
xt3 t3_p t3_ct t3_n rf_out vss igd_xfmr_ct_se l1=1.36n l2=1.56n
xtune_out rf_out vss sky130_fd_pr__cap_mim_m3_1 w=27.45 l=27.45 mf=1
cpad_out rf_out vss 0.2p
.ends igd_output

* centre-tap trap and damped feed
* The trap MIM series-resonates the common-mode inductance of T3's two primary halves at 4.8 GHz,
* which shorts the second harmonic of the drains. The feed's parallel resistor damps the feed
* against the trap near 1.5 GHz. Each branch leaves the tap through 50 pH of route, an estimate
* for a short wide strap, since neither is inside the drawn core.
.subckt igd_centre_feed t3_ct vdd vss
xtrap_route t3_ct trap igd_inductor l=50p
xtrap trap vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 m=4
xfeed_route t3_ct feed igd_inductor l=50p
xfeed vdd feed igd_inductor l=0.75n
xfeed_damp vdd feed sky130_fd_pr__res_generic_po w=20 l=4
.ends igd_centre_feed

.subckt igloo_drive rf_in rf_in_ret rf_out en mode iref vdd vss

* input pads and balun
* T1's primary returns through a pin of its own, which the board ties to the source's ground, so
* that the output current in chip ground closes no loop through the input. The rf_in pad sits over
* a metal shield tied to rf_in_ret for the same reason, since its capacitance to chip vss closed
* that loop again. The 20 fF from the pad's edge past the shield and the shield's 0.15 pF to the
* substrate are estimates.
* The 133 ohm across T1's primary and the gate shunt in igd_driver absorb the drive that T1 would
* reflect, so the source sees a match without the driver getting more gate swing. Matched at the
* gates alone, the swing lost the rise across the band that keeps flat_hp within 3 dB at ss.
cpad_in rf_in rf_in_ret 0.18p
cpad_in_edge rf_in vss 20f
cpad_in_ret rf_in_ret vss 0.35p
xt1 rf_in rf_in_ret gp_drv ct_drv gn_drv igd_xfmr_se_ct l1=3.95n l2=11.98n
xterm rf_in rf_in_ret vss sky130_fd_pr__res_high_po w=5.73 l=1.06

* driver and interstage
xdriver gp_drv gn_drv dp dn ct_drv vd_drv vb_drv ib_drv en_b bias_ready vdd vss igd_driver
vsense_drv vd_drv t2_ct 0
xt2 dp t2_ct dn gp ct_main gn igd_xfmr_ct_ct l1=4.89n l2=4.41n

* power stage
xcore gp gn ct_main outp outn vb_main vb_aux ib_main vdd vss igd_core

* output transformer with ammeters on its primary halves, its centre-tap trap and feed
vsense_p t3_p outp 0
vsense_n t3_n outn 0
xoutput t3_p t3_ct t3_n rf_out vss igd_output
xcentre t3_ct vdd vss igd_centre_feed

* bias and enable
xbias iref ib_drv ib_main vb_aux vb_drv vb_main en_b aux_off en bias_ready vdd vss igd_bias
xenable en mode en_b aux_off vb_drv vb_main vb_aux vdd vss igd_enable

.ends igloo_drive
