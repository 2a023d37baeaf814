* package and bench returns; each deck drives vsupply with vsup and sets lgnd

* supply pin through its bond wire
lbond vsupply bond 1n
rbond bond vdd 0.1

* chip ground to the bench ground through the down-bonds
lgnd vss ground_bond {lgnd}
rgnd ground_bond 0 0.05

* reference current from a source of its own, so that the vdd pin carries the IP's current alone
vref_supply ref_supply 0 {vdd}
iiref ref_supply iref 20u
rref ref_supply iref 10meg
