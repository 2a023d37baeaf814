* wire loads of the drawn igd_driver, rounded from Magic's extraction of layout/igd_driver.tcl
* Only the schematic copies carry these, because the LVS schematic must hold devices alone.
cwire_drain_p dp vss 44f
cwire_drain_n dn vss 44f
cwire_gate_p gp vss 24f
cwire_gate_n gn vss 24f
cwire_gate_tap_p gp ct_drv 26f
cwire_gate_tap_n gn ct_drv 26f
cwire_gates gp gn 8f
cwire_gate_drain_p gp dp 5f
cwire_gate_drain_n gn dn 5f
cwire_cross_p gp dn 2f
cwire_cross_n gn dp 2f
cwire_drains dp dn 4f
cwire_gate_short_p gp short_gate 4f
cwire_gate_short_n gn short_gate 5f
