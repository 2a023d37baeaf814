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

```
rf_in - pad - T1 balun -+- driver pair -- T2 --+- main pair (AB) ---+- cascode pair -- T3 - pad - rf_out
                    ct_drv   nfet_01v8   ct_main  aux pair (C), MIM -+   g5v0d10v5       |
                              drain feed: vdd - drop - T2 primary centre tap     T3 centre tap: trap to vss,
iref - igd_bias - ib_drv, ib_main, ib_aux - replica diodes - vb_drv,          damped feed from vdd
                  vb_main, vb_aux
en, mode - igd_enable - en_b, aux_off - pull-downs on vb_drv, vb_main, vb_aux
```

## Results

The binding rows run on the drawn and extracted igd_core with the other three cells from their
schematics. The extracted column is from one run of `signoff run signoff/igloo_drive.toml` on these
sources, and the schematic column from one run of `make schematic`, which runs the same benches with
`signoff sim --schematic` on the schematic of every cell at the same corners, supplies and
temperatures. Each binding row is swept at each corner over 1.35 and 1.65 V and over -40 and 85 C.
The table was printed by `python3 -m igloo.report` from the values of the two runs, and each figure
is the worst over every corner. signoff labels the extracted run's values "schematic" in its own
tables because three of the four cells have no layout. The rows ending in _sch run on renamed
schematic copies of every cell, so their extracted column holds schematic figures, and `make
schematic` does not repeat them. The eta row runs on the lumped output network alone, and the two
model rows compare the Python model, fitted to the schematic copies, with the extracted core, so
`make schematic` runs none of them. Where a row is bounded at tt alone (pq_lp, function_tt), `make
schematic` runs it at all three corners, so its schematic column may name ss or ff. Both runs were
made on the circuits and benches of this commit.

| Row | Limit | Extracted core | Where | Schematic | Where |
|---|---|---|---|---|---|
| pout_hp | at least 14 dBm | 16.037 | ss temp=85 vdd=1.35 | 15.410 | ss temp=85 vdd=1.35 |
| pae_hp | at least 22 % | 30.955 | ss temp=85 vdd=1.35 | 28.690 | ss temp=85 vdd=1.35 |
| pout_lp | at least 8 dBm | 13.119 | ss temp=85 vdd=1.35 | 11.445 | ff temp=85 vdd=1.35 |
| pae_lp | at least 12 % | 24.569 | ss temp=85 vdd=1.35 | 18.382 | ff temp=85 vdd=1.35 |
| gain_hp | at least 14 dB | 15.697 | tt temp=85 vdd=1.35 | 14.450 | ff temp=85 vdd=1.35 |
| gain_lp | at least 14 dB | 14.837 | ff temp=85 vdd=1.35 | 13.428 | ff temp=85 vdd=1.35 |
| flat_hp | at most 3 dB | 2.783 | ss temp=-40 vdd=1.65 | 5.511 | ff temp=85 vdd=1.35 |
| flat_lp | at most 3 dB | 2.819 | ff temp=-40 vdd=1.65 | 5.930 | ff temp=85 vdd=1.35 |
| k_hp | at least 1 | 11.483 | ff temp=-40 vdd=1.65 | 88.670 | ff temp=-40 vdd=1.65 |
| k_lp | at least 1 | 10.604 | ff temp=-40 vdd=1.65 | 92.604 | ff temp=-40 vdd=1.65 |
| delta_hp | at most 1 | 0.968 | ss temp=-40 vdd=1.65 | 0.967 | ss temp=85 vdd=1.35 |
| delta_lp | at most 1 | 0.968 | ss temp=-40 vdd=1.65 | 0.967 | ss temp=85 vdd=1.35 |
| k_hp_sch | at least 1 | 11.186 | ff temp=-40 vdd=1.65 | not run |  |
| k_lp_sch | at least 1 | 10.304 | ff temp=-40 vdd=1.65 | not run |  |
| delta_hp_sch | at most 1 | 0.968 | ss temp=-40 vdd=1.65 | not run |  |
| delta_lp_sch | at most 1 | 0.968 | ss temp=-40 vdd=1.65 | not run |  |
| vpeak_1v8 | at most 1.95 V | 1.809 | ff temp=-40 vdd=1.65 | 1.896 | ff temp=-40 vdd=1.65 |
| vpeak_5v0 | at most 5 V | 3.295 | ff temp=-40 vdd=1.65 | 3.234 | ff temp=-40 vdd=1.65 |
| pq_lp | at most 40 mW | 35.762 | tt temp=85 vdd=1.65 | 40.013 | ff temp=85 vdd=1.65 |
| quiet | at most -54 dBV | -86.389 | ff | -86.390 | ff |
| function_tt | at least 14 dBm | 18.110 | tt | 16.232 | ss |
| function | at least 14 dBm | 16.912 | ss | 16.232 | ss |
| startup | at most 0.1 dB | 0.0002112 | tt | 0.0003945 | ss |
| eta | at most 0.2 dB | 0.02633 | ff | not run |  |
| model_hp | at most 0.5 dB | 0.166 | ss | not run |  |
| model_lp | at most 0.5 dB | 0.283 | ss | not run |  |
| spur_hp | at most -40 dBc | -73.347 | ss temp=-40 vdd=1.35 | -72.032 | ss temp=-40 vdd=1.35 |
| spur_lp | at most -40 dBc | -46.639 | ss temp=85 vdd=1.35 | -43.918 | ss temp=85 vdd=1.65 |
| spur_cm_hp | at most -40 dBV | -51.824 | ss temp=85 vdd=1.65 | -51.955 | ss temp=85 vdd=1.65 |
| spur_cm_lp | at most -40 dBV | -45.341 | ss temp=85 vdd=1.65 | -45.455 | ss temp=85 vdd=1.65 |
| spur_function | at most -40 dBc | -94.369 | tt | -94.338 | ss |
| zcm_hp | at most 6.5 ohm | 5.533 | ff | 5.560 | ff |
| zcm_lp | at most 6.5 ohm | 5.539 | ff | 5.570 | ff |

The rows with mismatch came from the same extracted run. Over 30 fixed-seed samples at tt, 1.5 V,
27 C, pq_lp stays between 26.8 and 29.5 mW, the supply current spreads by 2.6 % (sigma over mean),
and the imbalance of the main pair's idle drain currents lies between -3.0 % and +3.0 % (3 sigma).

The schematic misses flat_hp, flat_lp and gain_lp. T1, T2 and the output MIM are tuned for the
extracted core, which carries about 230 fF of wiring on each main gate and 1.35 pF on each cascode
drain that the schematic does not have, so the schematic's response peaks high and the same network
is detuned on it. The schematic is not what signs off, and it is kept as drawn so that the two
columns show what the layout adds. The renamed schematic copies that the model and the _sch rows
use carry those wire loads (spice/igd_core_wires.spice, rounded from Magic's extraction), and their
S21 came within 0.04 dB of the extracted core's in the comparison that doc/failures.rst records.
pq_lp on the schematic reads 40.01 mW at ff, 1.65 V, 85 C, a corner at which the specification does
not bound it.

The model (igloo/model.py) fits Rapp AM-AM, Saleh AM-PM and the supply current to a five-point
drive sweep of the schematic copies at each corner, takes T3's loss from the optimum-load
efficiency form (0.789 for k = 0.7 and Q = 12), and is within 0.28 dB of the extracted core at 3 dBm
in both modes at every corner. It gives an output 1 dB compression point of 16.59 dBm or more and
IMD3 at 6 dB back-off of -24.78 dBc at ss (-29.5 and -30.1 dBc at tt and ff), against the stretch
rows' 12 dBm and -25 dBc. doc/datasheet.rst is the datasheet of the IP, with the model's records,
the curves and what changed from the 60 GHz design.

Every binding row of the specification is met on the extracted core, and signoff ends in SIGNOFF
PASS on both configurations. What is still open is listed with its reason in signoff/pending: the
power-detector loop (later work), the imd3_hp stretch row at ss, and three rows at corners outside
the specification's three. doc/failures.rst records the design failures met so far with the runs
that showed them and the attempts on the open rows, doc/design_review.rst the review of the plan,
doc/load_pull.rst the load-pull of the output load and the width ratio, and doc/crossed_corners.rst
the runs at corners outside the specification's three.

### Limits at the slow, hot corner

At ss, 1.35 V, 85 C in high-power mode at 3 dBm, the extracted run gives 16.04 dBm at 30.95 % PAE.
The drive_hp bench also prints the peak current into each cascode drain node (from the ammeters on
T3's primary, so it includes the current into the drain capacitance) and, at that instant, the
voltage across the main pair and across the cascode. There the peak is 118.1 mA with 0.33 V across
the main pair and 0.39 V across the cascode, whose gate-source voltage is then 1.04 V. At ss, 1.35 V,
-40 C it is 132.0 mA with 0.25 V and 0.39 V, and 16.90 dBm. A scratch transient of the same netlists
in plain ngspice at ss, 1.35 V, 85 C (not part of any run above) showed the driver's drains clipping
down to 0.12 V, which holds the main gates to 0.69 V a side of fundamental, while the cascode drains
swing 1.05 V a side. So at this corner three limits meet, as in the first cut but further out: the
driver's headroom sets the main-gate swing, the main pair's current at that swing sets the output,
and the stack sits near its knee at the current peak. The centre-tap trap keeps the second harmonic
off the cascode drains, and doc/failures.rst records what it and the wider main pair were each
worth.

### Quiescent budget

The quiescent rows run in low-power mode with no drive. The extracted run at tt, 1.5 V, 27 C gives
the figures below, and pq_lp is at most 35.76 mW over the four supply and temperature points at tt
(1.65 V, 85 C), against the 40 mW limit and the 38.5 mW that the load-pull keeps as its bound.

| Branch | Current at tt, 1.5 V, 27 C | Share |
|---|---|---|
| main pair, both sides | 12.58 mA | 67 % |
| driver pair | 5.40 mA | 29 % |
| bias, replicas and enable | 0.74 mA | 4 % |
| whole, from vdd | 18.72 mA, 28.08 mW | |

In high-power mode the main pair and the auxiliary pair together idle at 13.33 mA, so the auxiliary
pair adds 0.75 mA in class C.

### Load-pull

`make loadpull` sweeps T3's primary and the auxiliary width at ss, 1.35 V, 85 C, each point drawn,
extracted and simulated, and writes doc/load_pull.rst with its plot. It maximises the smaller relative
margin over the pout_hp and pae_hp limits, subject to pae_lp of at least 12.5 % and pout_lp of at
least 8.5 dBm at the same point, pq_lp of at most 38.5 mW at tt, 1.65 V, 85 C, and gain_lp, flat_hp
and flat_lp within their limits at tt, ss and ff. Its last run chose a T3 primary of 1.36 nH with
540 um of auxiliary width a side (16.04 dBm and 30.95 % at that point), which the schematic holds.
Lower primaries and wider auxiliary pairs gave up to 0.54 % more PAE in that run and missed flat_hp or
flat_lp with the interstage as tuned. The sweeps before it, with their failures, are in
doc/failures.rst.

![load-pull](doc/figures/load_pull.png)

### Crossed corners

`make crossed` runs each block's shortest bench once at four corners outside the specification's
three: ss with low resistors and capacitors, ff with high ones, ss at 1.65 V and 85 C, and ff at
1.35 V and 85 C. Its last run (doc/crossed_corners.rst) met 69 of the 72 judged rows. At ss with low
resistors and capacitors, gain_lp reads 13.83 dB at 1.35 V, 85 C and flat_lp 3.05 dB at 1.65 V,
-40 C, and at ff, 1.65 V, 85 C with low resistors and capacitors pq_lp reads 40.05 mW, where the
specification bounds it at tt alone. No block stopped working there. Three recorded attempts
(doc/failures.rst) showed the cause: the main and driver drains follow vdd while their replicas'
drains do not, so the bias cannot hold both the slow low-supply gain and the fast high-supply idle
power, and the retune that mends the slow end takes most of the specification's flat_hp margin at
ss. The three misses stand on the pending list.

## Layout

igd_core is drawn by layout/igd_core.tcl, a Magic script that places the kit's device generators
from a table of sizes at its top. It holds the power stage, its cascodes, its bias mirrors, the
auxiliary coupling MIMs and the supply decoupling with its snubber. Each side's main and auxiliary
units are split into two rows, point-symmetric about the side's centre, with the replicas on the
differential axis between the sides. The cascode pair sits in 16 rows beside them, its drains and
sources collected on opposite row edges by buses that never cross. Every port is labelled on metal
in the top cell. The drawn core is 355,600 um2. DRC in Magic and KLayout is clean and LVS matches
(`signoff run signoff/igd_core.toml`, SIGNOFF PASS, which also catches the planted cascode-marker
fault).

![igd_core](doc/figures/igd_core_layout.png)

The extraction is capacitance only. Magic writes one transistor a finger, and layout/merge_fingers.py
merges the fingers of each device into one instance of one finger repeated by m, which keeps every
wiring capacitor and each finger's own body resistors. On the sparam bench at tt,
`signoff sim ... sparam --corner tt` gave the same gain and K on the merged netlist as on Magic's own
to the five digits printed (19.601 dB and K = 202.79 at 1.35 V, -40 C, high-power mode, before the
last retune of the interstage), in 34.8 s against 101.6 s with 8 cores. doc/failures.rst records why
the merge writes m and not nf.

## Use

`make` builds the netlists, draws and extracts igd_core if it has not been, and runs the function,
drive_hp, drive_lp and sparam benches once at tt, 1.5 V, 27 C with `signoff sim`, with no supply or
temperature sweep and no mismatch. It prints a short table of each row's limit and figure, and
exits non-zero while a row is missed there. Once the layout is extracted it takes about a minute and
a half on 8 cores. `make tt` is the full typical-corner run: every bench over the supply and
temperature points of its rows, with mismatch. `make layout` draws igd_core into
build/gds/igd_core.gds, and `make extract` extracts it with Magic and merges each device's fingers
into build/extracted/igd_core.spice. `make test` runs the pytest cases and then `signoff run` on
every configuration in signoff/. `.ci/run` installs the Python packages, builds the netlists, the
layout and its extraction, and calls `make test`.

These targets are run by hand and are not part of CI.

| Target | What it does | Time on 8 cores |
|---|---|---|
| `make tt` | every bench at the typical corner over its supply and temperature points, with mismatch | about 6 minutes |
| `make schematic` | every bench on the schematic of every cell at the three corners, for the results table | about 3 minutes |
| `make curves` | the model at tt, ss and ff and the sparam bench at each corner's own supply and temperature, drawn by doc/figures/curves.py into the datasheet's curves | about 3 minutes |
| `make loadpull` | the load-pull of T3's primary and the auxiliary width, each point drawn and extracted, writing doc/load_pull.rst and its plot | about 16 minutes for 9 points |
| `make crossed` | each block's shortest bench at four crossed corners, writing doc/crossed_corners.rst | about 8 minutes |
| `make figures` | the layout plot, with KLayout's Python | seconds |

The project needs ngspice, xschem, Magic, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with numpy,
scipy and pytest (matplotlib for `make loadpull` and `make curves`, KLayout's Python for `make figures`), and
`signoff`, the sign-off command of this machine. The last line that `signoff run` prints is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list, signoff/pending, which CI prints.

| Folder | Contents |
|---|---|
| xschem | leaf schematics |
| layout | the Magic script that draws igd_core, its extraction script, the finger merge and the plot script |
| spice | top level with its output network, transformers, and the drawn core's wire loads for the schematic copies |
| benches | ngspice decks, each run by signoff at every corner |
| igloo | measurement code that reads the raw files of the benches, the behavioural model (igloo/model.py), the results tables, the load-pull and the crossed-corner runs |
| signoff | configurations, the locked limits, the pending list |
| tests | pytest cases, their inputs in tests/cases, planted faults in tests/faults |
| doc | the datasheet (doc/datasheet.rst), design review, design failures, load-pull, crossed corners, and the figures with the script that draws the curves |

## Cells

| Cell | Source | Contents |
|---|---|---|
| igd_driver | xschem/igd_driver.sch | driver pair, replica, centre-tap feed and bypass, drain drop and bypass, neutralisation, T1 and T2 tuning and shunts, gate short with delayed release |
| igd_core | xschem/igd_core.sch, layout/igd_core.tcl | main pair, auxiliary pair with MIM coupling, cascode pair with gate feed and bypass, main and auxiliary replicas with their feeds, supply decoupling with its snubber |
| igd_bias | xschem/igd_bias.sch | reference input, pfet mirror that sources ib_drv, ib_main and ib_aux, switches that stop them |
| igd_enable | xschem/igd_enable.sch | inverter and NAND for en_b and aux_off, pull-downs on the bias nodes |
| igloo_drive | spice/igloo_drive.spice | the four cells, the three lumped transformers of spice/transformers.spice, the pads, the output tuning MIM, T3's centre-tap trap and feed, and the ammeters on T2 and T3 |

| Device | Size | Reason |
|---|---|---|
| driver pair | 2 x 153 um (34 x 4.5 um) | gain at 1.35 V and 85 C with T1's step-up near unity |
| main pair | 2 x 900 um (225 x 4 um), 48 um replica (12 x 4 um) | stays out of deep triode at the current peak at the same idle current |
| auxiliary pair | 2 x 540 um (108 x 5 um) | the load-pull's choice at ss, 1.35 V, 85 C |
| cascode pair | 2 x 8000 um (1600 x 5 um), thick oxide | carries the 100 mA peak at ss, 1.35 V, -40 C with its gate at vdd |

The RF devices and the core's replicas are written as one finger repeated by mult, in the
schematics as in the merged extraction, so that each finger keeps the kit's own body resistors and
each replica biases its pair as the layout draws it.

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
| T1, input balun | 7.12 nH | 8.99 nH, centre-tapped, with 255 fF and 2.2 kohm across it |
| T2, interstage | 4.89 nH, centre-tapped, with 34 fF and 247 ohm across it | 4.41 nH, centre-tapped |
| T3, output | 1.36 nH, centre-tapped | 1.56 nH with 1.53 pF of MIM and the pad |

T3's centre tap has a trap of five 30 um MIMs (9.1 pF) to ground, which series-resonates the common
mode of the two primary halves near 4.8 GHz, and is fed from vdd through a 0.75 nH winding (Q 12)
damped by 9.6 ohm in parallel. The cmz bench holds the common-mode impedance of each cascode drain at
4.8 GHz under 6.5 ohm at every corner (zcm_hp, zcm_lp) and prints the driver drains' figure beside
it.
