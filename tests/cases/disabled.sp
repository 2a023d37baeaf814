disabled pin currents: 1.5 uA from the supply and 20 uA with 10 Mohm into a 1 kohm reference pin
vsup vsupply 0 1.5
rleak vsupply 0 1meg
vref_supply ref_supply 0 1.5
iiref ref_supply iref 20u
rref ref_supply iref 10meg
rpin iref 0 1k
.control
tran 1n 300n 0 1n
write disabled.raw i(vsup) i(vref_supply) v(iref)
.endc
.end
