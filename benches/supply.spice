* supply through the bond wire
vsup vsupply 0 {vdd}
lbond vsupply bond 1n
rbond bond vdd 0.1

* reference current and its source resistance
iiref vsupply iref 20u
rref vsupply iref 10meg
