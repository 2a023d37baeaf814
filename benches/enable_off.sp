igd_enable bias pull-downs, enable low, high-power mode, each bias node fed 5 uA
.param lgnd = 0.1n
vsup vsupply 0 {vdd}
.include benches/package.spice
xenable en mode en_b aux_off vb_drv vb_main vb_aux vdd vss igd_enable
ven en 0 0
vmode mode 0 {vdd}
idrv vsupply vb_drv 5u
imain vsupply vb_main 5u
iaux vsupply vb_aux 5u

* The package file also feeds iref, which has no load here, so a resistor sinks it.
rref_load iref 0 10k

.control
save time v(vb_drv) v(vb_main) v(vb_aux)
tran 1n 200n
meas tran drv avg v(vb_drv) from=150n to=200n
meas tran main avg v(vb_main) from=150n to=200n
meas tran aux avg v(vb_aux) from=150n to=200n
let vb_max = drv
if main > vb_max
  let vb_max = main
end
if aux > vb_max
  let vb_max = aux
end
let vb_max_mv = vb_max * 1000
print vb_max_mv
.endc
.end
