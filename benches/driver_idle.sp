igd_driver idle drain current of the driver pair, driver alone on T2
.include spice/transformers.spice
.include spice/igloo_drive.spice
.param lgnd = 0.1n
vsup vsupply 0 {vdd}
.include benches/package.spice
xdriver gp gn dp dn ct_drv vd_drv vb_drv ib_drv en_b bias_ready vdd vss igd_driver

* the drains fed through T2's primary from vd_drv as at the top level, its secondary tapped to vss
vsense_drv vd_drv t2_ct 0
xt2 dp t2_ct dn sp ct_sec sn igd_xfmr_ct_ct l1=4.89n l2=4.41n
rsec ct_sec vss 1

* The bias current enters the top of the replica stack, and two bench resistors hold vb_drv below
* it as the level shift of igd_bias does. The gates sit at the centre tap as through T1's secondary.
ibias_drv vsupply ib_drv 280u
rbias_drv vsupply ib_drv 10meg
rshift_drv ib_drv vb_drv 3.3k
rsink_drv vb_drv 0 12.8k
vgate_p gp ct_drv 0
vgate_n gn ct_drv 0

* enabled and ready: en_b low, bias_ready high, so the gate short is open
ven_b en_b 0 0
vready bias_ready 0 {vdd}

* The package file also feeds iref, which has no diode here, so a resistor sinks it.
rref_load iref 0 10k

.control
save time i(vsense_drv)
tran 20p 100n
meas tran drains avg i(vsense_drv) from=80n to=100n
let iq_driver_ma = drains * 1000
print iq_driver_ma
.endc
.end
