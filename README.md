# IGLOO-DRIVE

IGLOO-DRIVE is a 2.4 GHz dual-mode differential power-amplifier driver for a low-power radio
transceiver on SKY130. A single-ended 50 ohm input is split by a lumped balun onto a common-source
driver pair. An interstage transformer drives the dual-mode power stage, in which a main pair biased
in class AB and an auxiliary pair biased in class C share one thick-oxide common-gate cascode pair.
The output transformer combines the two halves into a 50 ohm load, and a MIM trap at its centre tap
shorts the second harmonic of the cascode drains. In high-power mode both pairs conduct, and in
low-power mode the auxiliary bias is pulled to ground so that only the main pair draws current. The
dual-mode stage follows chapter 4 of Design and Implementation of 60 GHz CMOS Power Amplifiers, moved
to 2.4 GHz and to a 1.5 V supply.

The input is matched by a resistor across T1's primary and a shunt at the driver's gates, which
absorb the drive that the balun would otherwise reflect. T1's primary and the shield under the rf_in
pad return through a pin of their own (rf_in_ret), so the output current in chip ground closes no
loop through the input. Each bias replica sits under a thick-oxide cascode fed at its top by the
mirror, with its gate held one resistor drop below that top, so that the replica's drain follows its
pair's drain over supply. The driver's gate short is released by a bias-ready comparator, not by a
timer.

```
rf_in ----- pad - T1 balun -+- driver pair -- T2 --+- main pair (AB) ---+- cascode pair -- T3 - pad - rf_out
rf_in_ret -+- 133 ohm  ct_drv   nfet_01v8   ct_main  aux pair (C), MIM -+   g5v0d10v5       |
                         drain feed: vdd - drop - T2 primary centre tap      T3 centre tap: trap to vss,
iref - igd_bias - mirror - ib_drv, ib_main - replica stacks (cascode,       damped feed from vdd
                  level shift) - vb_drv, vb_main; ib_aux - vb_aux; bias_ready - driver gate short
en, mode - igd_enable - en_b, aux_off - pull-downs on vb_drv, vb_main, vb_aux
```

## Results

The table holds every row of signoff/igloo_drive.toml that has a limit and is not a stretch row,
each with its worst figure over every corner, supply and temperature that the row names. The rows run on the drawn and
extracted netlists of all four cells inside the package model of benches/package.spice. "model" rows
come from the Python model and "lumped netlist" from the output network alone. The datasheet,
doc/datasheet.rst, gives every row with its stretch figures, the pins, and the conditions of each
run.

<!-- results: written by python3 -m igloo.report, not edited by hand -->

From the run of .ci/run on a clean clone of commit 1b5614c, in which igd_bias SIGNOFF PASS, igd_core SIGNOFF PASS, igd_driver SIGNOFF PASS, igd_enable SIGNOFF PASS, igloo_drive SIGNOFF PASS.

| Row | Limit | Worst | Where | From | Verdict |
|---|---|---|---|---|---|
| pout_hp | at least 14 dBm | 16.279 dBm | ss temp=85 vdd=1.35 | extracted | met |
| pae_hp | at least 22 % | 30.374 % | ss temp=85 vdd=1.35 | extracted | met |
| pout_lp | at least 8 dBm | 13.411 dBm | ff temp=85 vdd=1.35 | extracted | met |
| pae_lp | at least 12 % | 25.181 % | ff temp=85 vdd=1.65 | extracted | met |
| gain_hp | at least 14 dB | 15.349 dB | ff temp=85 vdd=1.35 | extracted | met |
| gain_lp | at least 14 dB | 14.511 dB | ff temp=85 vdd=1.35 | extracted | met |
| flat_hp | at most 3 dB | 2.816 dB | ss temp=-40 vdd=1.35 | extracted | met |
| flat_lp | at most 3 dB | 2.722 dB | ff temp=-40 vdd=1.65 | extracted | met |
| k_hp | at least 1 | 10.792 | ss temp=-40 vdd=1.65 | extracted | met |
| k_lp | at least 1 | 11.093 | ss temp=-40 vdd=1.65 | extracted | met |
| delta_hp | at most 1 | 0.761 | ff temp=-40 vdd=1.35 | extracted | met |
| delta_lp | at most 1 | 0.761 | ff temp=-40 vdd=1.35 | extracted | met |
| k_hp_sch | at least 1 | 11.003 | ss temp=-40 vdd=1.65 | schematic | met |
| k_lp_sch | at least 1 | 11.314 | ss temp=-40 vdd=1.65 | schematic | met |
| delta_hp_sch | at most 1 | 0.761 | ff temp=-40 vdd=1.35 | schematic | met |
| delta_lp_sch | at most 1 | 0.761 | ff temp=-40 vdd=1.35 | schematic | met |
| vpeak_1v8 | at most 1.95 V | 1.845 V | ff temp=-40 vdd=1.65 | extracted | met |
| vpeak_5v0 | at most 5 V | 3.205 V | ff temp=-40 vdd=1.65 | extracted | met |
| pq_lp | at most 40 mW | 32.900 mW | tt temp=85 vdd=1.65 | extracted | met |
| pq_lp_mismatch | at most 40 mW, each of 30 samples | 30.132 mW | tt sample 2 | extracted | met |
| quiet | at most -54 dBV | -94.669 dBV | ss | extracted | met |
| function_tt | at least 14 dBm | 18.118 dBm | tt | extracted | met |
| function | at least 14 dBm | 17.119 dBm | ss | extracted | met |
| startup | at most 0.1 dB | 1.818e-05 dB | ss | extracted | met |
| eta | at most 0.2 dB | 0.02633 dB | ff | lumped netlist | met |
| model_hp | at most 0.5 dB | 0.152 dB | ff | model | met |
| model_lp | at most 0.5 dB | 0.242 dB | ss | model | met |
| spur_hp | at most -40 dBc | -59.468 dBc | tt temp=-40 vdd=1.35 | extracted | met |
| spur_lp | at most -40 dBc | -43.148 dBc | ss temp=-40 vdd=1.35 | extracted | met |
| spur_cm_hp | at most -40 dBV | -46.876 dBV | tt temp=-40 vdd=1.35 | extracted | met |
| spur_cm_lp | at most -40 dBV | -40.197 dBV | ss temp=-40 vdd=1.35 | extracted | met |
| spur_function | at most -40 dBc | -79.175 dBc | ss | extracted | met |
| zcm_hp | at most 6.5 ohm | 5.224 ohm | ff | extracted | met |
| zcm_lp | at most 6.5 ohm | 5.228 ohm | ff | extracted | met |
| main_supply | from -10 to 10 % | 6.181 % | tt | extracted | met |
| driver_supply | from -10 to 10 % | 1.862 % | tt | extracted | met |
| bias_startup | at most 45 ns | 38.831 ns | ss temp=-40 | extracted | met |
| bias_loop_main | at least 45 deg | 90.302 deg | ss temp=-40 vdd=1.65 | extracted | met |
| bias_loop_driver | at least 45 deg | 73.116 deg | tt temp=-40 vdd=1.65 | extracted | met |
| ioff | at most 5 uA | 0.994 uA | tt temp=27 vdd=1.65 | extracted | met |
| vgd_driver | at most 1.85 V | 1.702 V | ff temp=85 vdd=1.65 | extracted | met |
| s11_hp | at most -10 dB | -11.552 dB | ss temp=85 vdd=1.65 | extracted | met |
| s11_lp | at most -10 dB | -11.573 dB | ss temp=85 vdd=1.65 | extracted | met |
| k_hp_ground | at least 1 | 4.823 | ss lgnd=0.3n temp=-40 vdd=1.65 | extracted | met |
| k_lp_ground | at least 1 | 4.997 | ss lgnd=0.3n temp=-40 vdd=1.65 | extracted | met |
| delta_hp_ground | at most 1 | 0.761 | ff lgnd=0.3n temp=-40 vdd=1.35 | extracted | met |
| delta_lp_ground | at most 1 | 0.761 | ff lgnd=0.3n temp=-40 vdd=1.35 | extracted | met |

<!-- end of results -->

## Set-up

The project needs ngspice, xschem, Magic, KLayout, Icarus Verilog, the sky130A PDK under
`$PDK_ROOT`, Python 3.11 with numpy, scipy and pytest (matplotlib for the plots), and `signoff`,
the sign-off command of this machine. The last line that `signoff run` prints is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list,
signoff/pending, which CI prints. `.ci/run` installs the Python packages and checks that the tools
are present.

| Command | What it does | Time |
|---|---|---|
| `make` | builds the netlists, draws and extracts the four cells, and prints the quick table of the function, drive and sparam benches at tt, 1.5 V, 27 C | 213 s on a fresh clone of commit 60391d8 with an empty HOME, on a quiet 8-core machine |
| `make pytest` | the pytest cases of the measurement code, the model, the reports and the views | 4.8 s, as pytest counted it in the CI run of the next row |
| `make test` | the whole CI: pytest, then `signoff run` on every configuration in signoff/ side by side | 14.7 minutes (86 core-minutes) for `.ci/run` on a clean clone of commit 1b5614c with an empty HOME, on a quiet 8-core machine |

## Use

`make layout`, `make extract` and `make lef` draw each cell from its script into build/gds/,
extract it with Magic into build/extracted/ (each device's fingers merged into one instance repeated
by m) and write its LEF abstract into build/lef/. `make figures` plots the drawn cells into
doc/figures/. `make docs` writes the tables of this README and of the datasheet from a finished
`signoff run` (set RUN_ROOT to the checkout that ran it). `make symbols` makes xschem symbols of the
four cells with xschem's own generator into build/symbols/.

The IP is placed in an xschem schematic from xschem/igloo_drive.sym, whose netlist is
spice/igloo_drive.spice. xschem/igloo_drive_tb.sch shows it in its package with the kit's models,
the cells' netlists and a 3 dBm transient. verilog/igloo_drive.v is a stub for digital integration,
with power pins under USE_POWER_PINS.

These targets are run by hand and are not part of CI.

| Target | What it does |
|---|---|
| `make tt` | every bench at the typical corner over its supply and temperature points, with mismatch |
| `make schematic` | every bench on the schematic of every cell at the three corners |
| `make curves` | the model at tt, ss and ff and the sparam bench at each corner's own supply and temperature, drawn into the datasheet's curves |
| `make loadpull` | the load-pull of T3's primary and the auxiliary width, writing doc/load_pull.rst |
| `make crossed` | each block's shortest bench at four crossed corners, writing doc/crossed_corners.rst |
| `make lpstudy` | the study of low-power options that would save supply power, writing doc/lp_study.rst |

| Folder | Contents |
|---|---|
| xschem | leaf schematics, the symbol of the IP and its testbench schematic |
| layout | the Magic scripts that draw each cell, their shared procedures, extraction, LEF, the finger merge and the plot script |
| spice | top level with its input and output networks, transformers, and the drawn cells' wire loads for the schematic copies |
| verilog | the stub of the IP for digital integration |
| benches | ngspice decks, each run by signoff at every corner, the package model and the drive source that every deck includes |
| igloo | measurement code that reads the raw files of the benches, the behavioural model and its bench, the report tables, the load-pull, the crossed-corner runs and the low-power study |
| signoff | configurations, the locked limits, the pending list |
| tests | pytest cases, their inputs in tests/cases, planted faults in tests/faults |
| doc | the datasheet, design review, design failures, load-pull, crossed corners, low-power study, and the figures |

## Cells

| Cell | Schematic | Layout | Contents |
|---|---|---|---|
| igd_driver | xschem/igd_driver.sch | layout/igd_driver.tcl | driver pair, replica under a thick-oxide cascode on vdd, centre-tap feed and bypass, drain drop and bypass, neutralisation, T1 and T2 tuning and shunts, gate short released by bias_ready |
| igd_core | xschem/igd_core.sch | layout/igd_core.tcl | main pair, auxiliary pair with MIM coupling, cascode pair with gate feed and bypass, main replica under a thick-oxide cascode on cascode_gate, auxiliary replica, supply decoupling with its snubber |
| igd_bias | xschem/igd_bias.sch | layout/igd_bias.tcl | reference input with its disable switch and hold sink, pfet mirror that feeds the replica stacks and sources ib_aux, switches that stop the outputs, level-shift dividers for vb_drv and vb_main, bias-ready comparator with a start-up pull-down on the mirror gate |
| igd_enable | xschem/igd_enable.sch | layout/igd_enable.tcl | inverter and NAND for en_b and aux_off, pull-downs on the bias nodes |
| igloo_drive | spice/igloo_drive.spice | | the four cells, the three lumped transformers of spice/transformers.spice, the shielded input pad and its return, the resistor across T1's primary, the output pad and tuning MIM, T3's centre-tap trap and feed with their routes, and the ammeters on T2 and T3 |

The project is licensed under the Apache License 2.0 (LICENSE).
