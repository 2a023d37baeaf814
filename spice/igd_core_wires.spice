* wire loads of the drawn igd_core, rounded from Magic's extraction of layout/igd_core.tcl
* Only the schematic copies carry these, because the LVS schematic must hold devices alone.
cwire_source_p source_p vss 0.51p
cwire_source_n source_n vss 0.51p
cwire_source_cascode_p source_p cascode_gate 0.44p
cwire_source_cascode_n source_n cascode_gate 0.44p
cwire_source_out_p source_p outp 0.8p
cwire_source_out_n source_n outn 0.8p
cwire_out_p outp vss 0.16p
cwire_out_n outn vss 0.16p
cwire_out_cascode_p outp cascode_gate 0.39p
cwire_out_cascode_n outn cascode_gate 0.39p
cwire_gate_p gp vss 0.12p
cwire_gate_n gn vss 0.12p
cwire_gate_aux_p gp aux_gate_p 81f
cwire_gate_aux_n gn aux_gate_n 81f
cwire_gate_source_p gp source_p 35f
cwire_gate_source_n gn source_n 35f
cwire_aux_p aux_gate_p vss 60f
cwire_aux_n aux_gate_n vss 60f
cwire_aux_source_p aux_gate_p source_p 23f
cwire_aux_source_n aux_gate_n source_n 23f
cwire_cascode_gate cascode_gate vss 1.8p
cwire_centre centre_bypass vss 0.21p
cwire_vb_aux vb_aux vss 53f
cwire_vb_main vb_main vss 16f
cwire_replica ib_main replica_drain 91f
cwire_replica_top ib_main cascode_gate 27f
cwire_replica_drain replica_drain cascode_gate 29f
cwire_replica_vss replica_drain vss 24f
cwire_supply vdd vss 5.9p
cwire_snubber snubber vss 11p
