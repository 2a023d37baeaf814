* wire loads of the drawn igd_driver, rounded from Magic's extraction of layout/igd_driver.tcl
* Only the schematic copies carry these, because the LVS schematic must hold devices alone.
cwire_drain_p dp vss 44f
cwire_drain_n dn vss 44f
cwire_gate_p gp vss 24f
cwire_gate_n gn vss 24f
cwire_gate_tap_p gp ct_drv 26f
cwire_gate_tap_n gn ct_drv 26f
cwire_gates gp gn 8f
