# IGLOO-DRIVE

IGLOO-DRIVE is a 2.4 GHz dual-mode differential power-amplifier driver for a low-power radio
transceiver on SKY130. A single-ended 50 ohm input is split by a lumped balun onto a common-source
driver pair. An interstage transformer drives the dual-mode power stage, in which a main pair biased
in class AB and an auxiliary pair biased in class C share one thick-oxide common-gate cascode pair.
The output transformer combines the two halves into a 50 ohm load. In high-power mode both pairs
conduct, and in low-power mode the auxiliary bias is pulled to ground so that only the main pair
draws current. The dual-mode stage follows chapter 4 of Design and Implementation of 60 GHz CMOS
Power Amplifiers, moved to 2.4 GHz and to a 1.5 V supply.

```
rf_in - pad - T1 balun -+- driver pair -- T2 --+- main pair (AB) ---+- cascode pair -- T3 - pad - rf_out
                    ct_drv   nfet_01v8   ct_main  aux pair (C), MIM -+   g5v0d10v5, gate at vdd
                              drain feed: vdd - drop - T2 primary centre tap     through a feed, MIM bypass
iref - igd_bias - ib_drv, ib_main, ib_aux - replica diodes - vb_drv, vb_main, vb_aux
en, mode - igd_enable - en_b, aux_off - pull-downs on vb_drv, vb_main, vb_aux
```

## Results

Every figure below is from one run of `signoff run signoff/igloo_drive.toml` on the schematic
netlists of the four cells, with junction areas and estimated wire loads, and no layout. Each
binding row is swept at each corner over 1.35 and 1.65 V and over -40 and 85 C. The table was
printed by `python3 -m igloo.report` from that run's values. The worst value at the typical corner
is shown beside the worst over every corner. The rows ending in _sch ran on renamed schematic copies
of every cell, so that no layout can replace them.

| Row | Limit | Worst at tt | Where | Worst over all | Where | Netlist |
|---|---|---|---|---|---|---|
| pout_hp | at least 14 dBm | 14.010 | tt temp=85 vdd=1.35 | 12.838 | ss temp=85 vdd=1.35 | schematic |
| pae_hp | at least 22 % | 23.230 | tt temp=85 vdd=1.35 | 18.671 | ss temp=85 vdd=1.35 | schematic |
| pout_lp | at least 8 dBm | 11.635 | tt temp=85 vdd=1.35 | 9.849 | ss temp=85 vdd=1.35 | schematic |
| pae_lp | at least 12 % | 18.557 | tt temp=85 vdd=1.35 | 13.791 | ss temp=85 vdd=1.35 | schematic |
| gain_hp | at least 14 dB | 17.566 | tt temp=85 vdd=1.35 | 17.096 | ss temp=85 vdd=1.35 | schematic |
| gain_lp | at least 14 dB | 16.623 | tt temp=85 vdd=1.35 | 16.042 | ss temp=85 vdd=1.35 | schematic |
| flat_hp | at most 3 dB | 2.013 | tt temp=85 vdd=1.65 | 2.562 | ff temp=85 vdd=1.35 | schematic |
| flat_lp | at most 3 dB | 2.197 | tt temp=85 vdd=1.65 | 2.723 | ff temp=85 vdd=1.35 | schematic |
| k_hp | at least 1 | 9628 | tt temp=-40 vdd=1.65 | 228.6 | ff temp=-40 vdd=1.65 | schematic |
| k_lp | at least 1 | 1.033e+04 | tt temp=-40 vdd=1.65 | 245.2 | ff temp=-40 vdd=1.65 | schematic |
| delta_hp | at most 1 | 0.952 | tt temp=-40 vdd=1.65 | 0.954 | ss temp=-40 vdd=1.65 | schematic |
| delta_lp | at most 1 | 0.952 | tt temp=-40 vdd=1.65 | 0.954 | ss temp=-40 vdd=1.65 | schematic |
| k_hp_sch | at least 1 | 9628 | tt temp=-40 vdd=1.65 | 228.6 | ff temp=-40 vdd=1.65 | configured |
| k_lp_sch | at least 1 | 1.033e+04 | tt temp=-40 vdd=1.65 | 245.2 | ff temp=-40 vdd=1.65 | configured |
| delta_hp_sch | at most 1 | 0.952 | tt temp=-40 vdd=1.65 | 0.954 | ss temp=-40 vdd=1.65 | configured |
| delta_lp_sch | at most 1 | 0.952 | tt temp=-40 vdd=1.65 | 0.954 | ss temp=-40 vdd=1.65 | configured |
| vpeak_1v8 | at most 1.95 V | 2.428 | tt temp=-40 vdd=1.65 | 2.545 | ff temp=-40 vdd=1.65 | schematic |
| vpeak_5v0 | at most 5 V | 2.761 | tt temp=-40 vdd=1.65 | 2.955 | ff temp=-40 vdd=1.65 | schematic |
| pq_lp | at most 40 mW | 33.233 | tt temp=85 vdd=1.65 | 33.233 | tt temp=85 vdd=1.65 | schematic |
| quiet | at most -54 dBV | -97.988 | tt | -96.688 | ss | schematic |
| function_tt | at least 14 dBm | 16.328 | tt | 16.328 | tt | schematic |
| function | at least 14 dBm | 16.328 | tt | 13.522 | ss | schematic |
| startup | at most 0.1 dB | 2.719e-05 | tt | 0.0001544 | ss | schematic |
| spur_hp | at most -40 dBc | -86.261 | tt temp=85 vdd=1.35 | -74.983 | ss temp=-40 vdd=1.35 | schematic |
| spur_lp | at most -40 dBc | -55.102 | tt temp=85 vdd=1.35 | -49.380 | ss temp=85 vdd=1.35 | schematic |
| spur_cm_hp | at most -40 dBV | -63.635 | tt temp=85 vdd=1.35 | -59.089 | ss temp=85 vdd=1.35 | schematic |
| spur_cm_lp | at most -40 dBV | -51.705 | tt temp=85 vdd=1.35 | -47.499 | ss temp=85 vdd=1.35 | schematic |
| spur_function | at most -40 dBc | -94.380 | tt | -94.366 | ss | schematic |

The quiescent rows with mismatch came from the same run. Over 30 fixed-seed samples at tt, pq_lp
stays at or below 27.7 mW, the supply current spreads by 2.7 % (sigma over mean), and the imbalance
of the main pair's idle drain currents lies between -2.4 % and +3.0 % (3 sigma).

Rows still missed, and the parts not built yet, are listed with their reasons in signoff/pending.
The first cut misses pout_hp and pae_hp at ss, 1.35 V and 85 C, function at ss, and vpeak_1v8 at
1.65 V, where 6 dBm of drive swings the driver's gates and drains past 1.95 V. doc/failures.rst
records the design failures met so far and doc/design_review.rst the review of the plan.

### Stack knee

The drive_hp bench also prints the peak current into each cascode drain node (from the ammeters on
T3's primary, so it includes the current into the drain capacitance) and, at that instant, the
voltage across the main pair and across the cascode. In the run above, at ss, 1.35 V and -40 C in
high-power mode at 3 dBm, the peak is 107.9 mA with 0.17 V across the main pair and 0.57 V across
the cascode, whose gate-source voltage is then 1.19 V. The 2 x 8000 um cascode therefore carries the
current there, and the output at that corner (13.5 dBm) is limited by the gate drive, not by the
stack. At ss, 1.35 V and 85 C the output is 12.8 dBm with a 102.0 mA peak and 0.54 V across the
cascode.

## Use

`make` netlists the schematics and runs every bench at the typical corner with `signoff sim`,
printing its figures, and exits non-zero while any row is missed at that corner. `make layout`
draws igd_core from layout/igd_core.tcl into build/gds/igd_core.gds, and `make extract` extracts it
with Magic and merges each device's fingers into build/extracted/igd_core.spice. `make test` runs
the pytest cases and then `signoff run` on every configuration in signoff/. `.ci/run` installs the
Python packages, builds the netlists, the layout and its extraction, and calls `make test`.

The project needs ngspice, xschem, Magic, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with numpy,
scipy and pytest, and `signoff`, the sign-off command of this machine. The last line that `signoff run`
prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the pending list, signoff/pending, which CI prints.

| Folder | Contents |
|---|---|
| xschem | leaf schematics |
| layout | the Magic script that draws igd_core, its extraction script and the finger merge |
| spice | top level and transformers |
| benches | ngspice decks, each run by signoff at every corner |
| igloo | measurement code that reads the raw files of the benches, and the results table |
| signoff | configuration, the locked limits, the pending list |
| tests | pytest cases, their inputs in tests/cases, planted faults in tests/faults |
| doc | design review and design failures |

## Cells

| Cell | Source | Contents |
|---|---|---|
| igd_driver | xschem/igd_driver.sch | driver pair, replica, centre-tap feed and bypass, drain drop and bypass, neutralisation, T1 and T2 tuning and shunts, gate short with delayed release |
| igd_core | xschem/igd_core.sch | main pair, auxiliary pair with MIM coupling, cascode pair with gate feed and bypass, main and auxiliary replicas with their feeds, supply decoupling with its snubber |
| igd_bias | xschem/igd_bias.sch | reference input, pfet mirror that sources ib_drv, ib_main and ib_aux, switches that stop them |
| igd_enable | xschem/igd_enable.sch | inverter and NAND for en_b and aux_off, pull-downs on the bias nodes |
| igloo_drive | spice/igloo_drive.spice | the four cells, the three lumped transformers of spice/transformers.spice, the pads, the output tuning MIM and the ammeters on T2 and T3 |

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 50 ohm single-ended, through a 0.2 pF pad and T1 |
| rf_out | output | 50 ohm single-ended, T3 secondary with a 0.2 pF pad |
| en | input | CMOS level, high enables |
| mode | input | CMOS level, high selects high-power mode |
| iref | input | 20 uA reference current, sunk by a diode-connected nfet |
| vdd | supply | 1.35 to 1.65 V |
| vss | ground | |

Every transformer has coupling 0.7 and Q 12 per whole winding at 2.4 GHz. A centre-tapped winding is
two halves whose values are derived from the whole winding, and tests/test_transformers.py checks
the end-to-end figures in .ac.

| Transformer | Primary | Secondary |
|---|---|---|
| T1, input balun | 4.8 nH | 16 nH, centre-tapped |
| T2, interstage | 7.3 nH, centre-tapped | 5.9 nH, centre-tapped |
| T3, output | 1.41 nH, centre-tapped | 1.56 nH with 1.68 pF of MIM and the pad |
