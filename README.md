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

## Set-up

The project needs ngspice, xschem, Magic, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3.11
with numpy, scipy and pytest (matplotlib for the plots), and `signoff`, the sign-off command of this
machine. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed
off. `.ci/run` installs the Python packages and checks that the tools are present.

| Command | What it does | Time |
|---|---|---|
| `make` | builds the netlists, draws and extracts the drawn cells, and runs the quick table at tt, 1.5 V, 27 C | 165 s on a fresh clone with an empty HOME (one run on 8 cores, with the model bench running beside it) |
| `make pytest` | the pytest cases of the measurement code, the model and the netlists | 3.6 s |
| `make test` | the whole CI: pytest, then `signoff run` on every configuration in signoff/ | TEST_TIME |

## Results

The binding rows run on the drawn and extracted igd_core with the other three cells from their
schematics, through the package model of benches/package.spice: vdd through 1 nH and 0.1 ohm of bond
wire, chip vss to the bench ground through 0.1 nH and 0.05 ohm of down-bonds (0.3 nH for the rows
ending in _ground), rf_in_ret tied to the source's ground, and iref fed from a source of its own. The
extracted column is from the run of `signoff run signoff/igloo_drive.toml` in one `.ci/run` on a
clean clone of these sources, and the schematic column from one run of `make schematic`, which runs
the same benches with `signoff sim --schematic` on the schematic of every cell at the same corners,
supplies and temperatures. Each binding row is swept at each corner over 1.35 and 1.65 V and over
-40 and 85 C. The table was printed by `python3 -m igloo.report` from the values of the two runs, and
each figure is the worst over every corner, or for a row with two limits the one nearest a limit.
signoff labels the extracted run's values "schematic" in its own tables because three of the four
cells have no layout. The rows ending in _sch run on renamed schematic copies of every cell, so their
extracted column holds schematic figures, and `make schematic` does not repeat them. The eta row runs
on the lumped output network alone, and the two model rows compare the Python model, fitted to the
schematic copies, with the extracted core, so `make schematic` runs none of them. Where a row is
bounded at tt alone (pq_lp, function_tt, main_supply, driver_supply, ioff), `make schematic` runs it
at all three corners, so its schematic column may name ss or ff. Both runs were made on the circuits
and benches of this commit.

| Row | Limit | Extracted core | Where | Schematic | Where |
|---|---|---|---|---|---|
| pout_hp | at least 14 dBm | 16.470 | ss temp=85 vdd=1.35 | 15.994 | ss temp=85 vdd=1.35 |
| pae_hp | at least 22 % | 30.214 | ss temp=85 vdd=1.35 | 29.793 | ss temp=85 vdd=1.35 |
| pout_lp | at least 8 dBm | 13.433 | ff temp=85 vdd=1.35 | 11.672 | ff temp=85 vdd=1.35 |
| pae_lp | at least 12 % | 24.861 | ff temp=85 vdd=1.65 | 18.689 | ff temp=85 vdd=1.35 |
| gain_hp | at least 14 dB | 15.341 | ff temp=85 vdd=1.35 | 14.007 | ff temp=85 vdd=1.35 |
| gain_lp | at least 14 dB | 14.497 | ff temp=85 vdd=1.35 | 13.026 | ff temp=85 vdd=1.35 |
| flat_hp | at most 3 dB | 2.832 | ss temp=-40 vdd=1.35 | 5.220 | ff temp=85 vdd=1.65 |
| flat_lp | at most 3 dB | 2.779 | ff temp=-40 vdd=1.65 | 5.608 | ff temp=85 vdd=1.65 |
| k_hp | at least 1 | 10.270 | ss temp=-40 vdd=1.65 | 30.292 | ss temp=-40 vdd=1.65 |
| k_lp | at least 1 | 10.527 | ss temp=-40 vdd=1.65 | 29.915 | ss temp=-40 vdd=1.65 |
| delta_hp | at most 1 | 0.761 | ff temp=-40 vdd=1.35 | 0.761 | ff temp=-40 vdd=1.35 |
| delta_lp | at most 1 | 0.761 | ff temp=-40 vdd=1.35 | 0.761 | ff temp=-40 vdd=1.35 |
| k_hp_sch | at least 1 | 10.145 | ss temp=-40 vdd=1.65 | not run |  |
| k_lp_sch | at least 1 | 10.393 | ss temp=-40 vdd=1.65 | not run |  |
| delta_hp_sch | at most 1 | 0.761 | ff temp=-40 vdd=1.35 | not run |  |
| delta_lp_sch | at most 1 | 0.761 | ff temp=-40 vdd=1.35 | not run |  |
| vpeak_1v8 | at most 1.95 V | 1.837 | ff temp=-40 vdd=1.65 | 1.891 | ff temp=-40 vdd=1.65 |
| vpeak_5v0 | at most 5 V | 3.206 | ff temp=-40 vdd=1.65 | 3.147 | ff temp=-40 vdd=1.65 |
| pq_lp | at most 40 mW | 32.908 | tt temp=85 vdd=1.65 | 34.154 | ff temp=85 vdd=1.65 |
| quiet | at most -54 dBV | -92.678 | ss | -96.211 | ss |
| function_tt | at least 14 dBm | 18.150 | tt | 16.495 | ss |
| function | at least 14 dBm | 17.171 | ss | 16.495 | ss |
| startup | at most 0.1 dB | 0.0001203 | ss | 5.475e-06 | ss |
| eta | at most 0.2 dB | 0.02633 | ff | not run |  |
| model_hp | at most 0.5 dB | 0.139 | ss | not run |  |
| model_lp | at most 0.5 dB | 0.282 | ss | not run |  |
| spur_hp | at most -40 dBc | -68.041 | ss temp=85 vdd=1.35 | -57.729 | ss temp=-40 vdd=1.35 |
| spur_lp | at most -40 dBc | -47.213 | ss temp=-40 vdd=1.35 | -43.467 | ss temp=85 vdd=1.65 |
| spur_cm_hp | at most -40 dBV | -50.887 | ss temp=85 vdd=1.35 | -48.075 | ss temp=85 vdd=1.35 |
| spur_cm_lp | at most -40 dBV | -46.510 | ss temp=85 vdd=1.65 | -46.131 | ss temp=-40 vdd=1.65 |
| spur_function | at most -40 dBc | -78.656 | tt | -77.700 | ff |
| zcm_hp | at most 6.5 ohm | 5.225 | ff | 5.397 | ff |
| zcm_lp | at most 6.5 ohm | 5.228 | ff | 5.408 | ff |
| main_supply | from -10 to 10 % | 6.184 | tt | 9.579 | ss |
| driver_supply | from -10 to 10 % | 1.882 | tt | 4.640 | ss |
| bias_startup | at most 45 ns | 41.054 | ss temp=-40 | 40.806 | ss temp=-40 |
| bias_loop_main | at least 45 deg | 92.322 | ss temp=-40 vdd=1.65 | 95.174 | ss temp=-40 vdd=1.65 |
| bias_loop_driver | at least 45 deg | 81.184 | ss temp=-40 vdd=1.65 | 81.187 | ss temp=-40 vdd=1.65 |
| ioff | at most 5 uA | 0.993 | tt temp=27 vdd=1.65 | 1.185 | ff temp=27 vdd=1.65 |
| vgd_driver | at most 1.85 V | 1.709 | ff temp=85 vdd=1.65 | 1.710 | ff temp=85 vdd=1.65 |
| s11_hp | at most -10 dB | -10.982 | ss temp=85 vdd=1.65 | -11.055 | ss temp=85 vdd=1.65 |
| s11_lp | at most -10 dB | -11.017 | ss temp=85 vdd=1.65 | -11.102 | ss temp=85 vdd=1.65 |
| k_hp_ground | at least 1 | 4.749 | ss lgnd=0.3n temp=-40 vdd=1.65 | 6.716 | ss lgnd=0.3n temp=85 vdd=1.35 |
| k_lp_ground | at least 1 | 4.925 | ss lgnd=0.3n temp=-40 vdd=1.65 | 6.726 | ss lgnd=0.3n temp=85 vdd=1.35 |
| delta_hp_ground | at most 1 | 0.761 | ff lgnd=0.3n temp=-40 vdd=1.35 | 0.761 | ff lgnd=0.3n temp=-40 vdd=1.35 |
| delta_lp_ground | at most 1 | 0.761 | ff lgnd=0.3n temp=-40 vdd=1.35 | 0.761 | ff lgnd=0.3n temp=-40 vdd=1.35 |

The rows with mismatch came from the same extracted run. Over 30 fixed-seed samples at tt, 1.5 V,
27 C, pq_lp stays between 27.97 and 31.27 mW, the supply current spreads by 3.0 % (sigma over mean),
and the imbalance of the main pair's idle drain currents lies between -3.5 % and +3.6 % (3 sigma).

The schematic misses flat_hp, flat_lp and gain_lp. T1, T2 and the output MIM are tuned for the
extracted core, which carries about 230 fF of wiring on each main gate and 1.35 pF on each cascode
drain that the schematic does not have, so the schematic's response peaks high and the same network
is detuned on it. The schematic is not what signs off, and it is kept as drawn so that the two
columns show what the layout adds. The renamed schematic copies that the model and the _sch rows
use carry those wire loads (spice/igd_core_wires.spice, rounded from Magic's extraction).

The model (igloo/model.py) fits Rapp AM-AM, Saleh AM-PM and the supply current to a five-point
drive sweep of the schematic copies at each corner, takes T3's loss from the optimum-load
efficiency form (0.789 for k = 0.7 and Q = 12), and is within 0.28 dB of the extracted core at 3 dBm
in both modes at every corner in the same run. It gives an output 1 dB compression point of
16.98 dBm or more and IMD3 at 6 dB back-off of -23.07 dBc at ss (-27.55 and -29.52 dBc at tt and
ff), against the stretch rows' 12 dBm and -25 dBc. doc/datasheet.rst is the datasheet of the IP,
with the model's records, the curves and what changed from the 60 GHz design.

Every binding row of the specification is met on the extracted core. `signoff run
signoff/igd_core.toml` ends in SIGNOFF PASS, and `signoff run signoff/igloo_drive.toml` ends in
SIGNOFF OPEN. What is still open is listed with its reason in signoff/pending: the detector loop
(later work, not built because the low-power mode saves too little at back-off for a loop to be
worth its blocks), the imd3_hp stretch row at ss, and the gain at one corner outside the
specification's three. doc/failures.rst records the design failures met so far with the runs that
showed them and the attempts on the open rows, doc/design_review.rst the reviews of the plan and of
the signed-off design, doc/load_pull.rst the load-pull of the output load and the width ratio, and
doc/crossed_corners.rst the runs at corners outside the specification's three.

### Limits at the slow, hot corner

At ss, 1.35 V, 85 C in high-power mode at 3 dBm, the extracted run gives 16.47 dBm at 30.21 % PAE.
The drive_hp bench also prints the peak current into each cascode drain node (from the ammeters on
T3's primary, so it includes the current into the drain capacitance) and, at that instant, the
voltage across the main pair and across the cascode. There the peak is 137.2 mA with 0.43 V across
the main pair and 0.44 V across the cascode, whose gate-source voltage is then 1.04 V. At ss, 1.35 V,
-40 C it is 146.0 mA with 0.33 V and 0.46 V, and 17.17 dBm. The centre-tap trap keeps the second
harmonic off the cascode drains, and doc/failures.rst records what it and the wider main pair were
each worth.

### Quiescent budget

The quiescent rows run in low-power mode with no drive. The extracted run at tt, 1.5 V, 27 C gives
the figures below, and pq_lp is at most 32.91 mW over the four supply and temperature points at tt
(1.65 V, 85 C), against the 40 mW limit and the 38.5 mW that the load-pull keeps as its bound.

| Branch | Current at tt, 1.5 V, 27 C | Share |
|---|---|---|
| main pair, both sides | 12.89 mA | 67 % |
| driver pair | 5.53 mA | 29 % |
| bias, replica stacks, level shifts and enable | 0.89 mA | 5 % |
| whole, from vdd | 19.31 mA, 28.97 mW | |

In high-power mode the main pair and the auxiliary pair together idle at 13.65 mA, so the auxiliary
pair adds 0.76 mA in class C.

### Idle current against supply

The tracking bench runs the low-power idle state at 1.35 and 1.65 V in one deck. In the extracted run
at tt, 27 C the main pair's idle current rises by 6.2 % from 1.35 to 1.65 V and the driver's by
1.9 %, where diode replicas gave 28.9 % and 17.2 % (doc/failures.rst). Over every corner and
temperature the main pair's change stays within 9.6 % (ss, -40 C) and the driver's within 4.6 %,
figures that the stretch rows print. The level shift closes a loop through each replica stack, and
the bias_loop bench measures its return ratio by Tian's method at the top of the stack: the phase
margin is at least 92.3 degrees for the main loop and 81.2 degrees for the driver's at every corner,
supply and temperature, with crossovers between 125 and 581 MHz. From the enable edge both replica
gates settle within 1 % in at most 41.1 ns (ss, -40 C).

### Input, stability and package

The worst input reflection from 2.4 to 2.5 GHz is -10.98 dB (ss, 1.65 V, 85 C). The match returns no
gain: at ff, 1.65 V, -40 C and 6 dBm the peak bench gives half the driver's differential gate swing
as 0.691 V, against 0.724 V before the match. The least K from 0.1 to 10 GHz is 10.27 with 0.1 nH of
ground and 4.75 with 0.3 nH. The greatest small-signal S21 at 2.4 GHz is 23.77 dB (ff, -40 C, 1.65 V).
The peak bench starts with a power-up, the drive already present while vdd rises from 0 in 10 ns
with en high, and the driver's drain maximum less gate minimum (vgd_driver) stays at most 1.71 V over
every state, against 1.85 V.

### Disabled

With en low, igd_bias opens its reference branch at the drain of M2 and iref stays on its diode, so
no node rises with the reference still forced into the pin. The disabled bench gives a vdd pin
current of 0.95 to 0.99 uA at tt, 27 C (ioff, at most 5 uA) and 0.75 to 1.45 uA over every corner,
supply and temperature, with iref at 0.72 to 0.80 V and 20.06 to 20.09 uA from the reference
source. Most of that current is the 1 uA sink that holds the mirror gate near its working point for
a quick restart.

### Load-pull

`make loadpull` sweeps T3's primary and the auxiliary width at ss, 1.35 V, 85 C, each point drawn,
extracted and simulated, and writes doc/load_pull.rst with its plot. It maximises the smaller relative
margin over the pout_hp and pae_hp limits, subject to pae_lp of at least 12.5 % and pout_lp of at
least 8.5 dBm at the same point, pq_lp of at most 38.5 mW at tt, 1.65 V, 85 C, and gain_lp, flat_hp
and flat_lp within their limits at tt, ss and ff. Its last run chose a T3 primary of 1.36 nH with
540 um of auxiliary width a side, which the design holds. That run was made before the package
model, the input match and the replica tracking, and it has not been repeated, so its figures
describe the earlier design. The sweeps before it, with their failures, are in doc/failures.rst.

![load-pull](doc/figures/load_pull.png)

### Crossed corners

`make crossed` runs each block's shortest bench once at four corners outside the specification's
three: ss with low resistors and capacitors, ff with high ones, ss at 1.65 V and 85 C, and ff at
1.35 V and 85 C. Its last run (doc/crossed_corners.rst) met 94 of the 96 judged rows. At ss with low
resistors and capacitors it gives gain_hp = 13.17 dB and gain_lp = 12.27 dB at 1.35 V, 85 C. gain_lp
there was 13.83 dB before the input match's shunts were added, and no attempt has been made on it
since. The fast quiescent row that the earlier design missed there (40.05 mW) now reads 34.17 mW. No
block stopped working at any of the four corners.

## Layout

igd_core is drawn by layout/igd_core.tcl, a Magic script that places the kit's device generators
from a table of sizes at its top. It holds the power stage, its cascodes, the main and auxiliary
replicas with the main replica's cascode, the auxiliary coupling MIMs and the supply decoupling with
its snubber. Each side's main and auxiliary units are split into two rows, point-symmetric about the
side's centre, with the replicas on the differential axis between the sides. The cascode pair sits
in 16 rows beside them, its drains and sources collected on opposite row edges by buses that never
cross, and the replica cascode is nine units on the axis, each beside one of the lowest nine rows
with its gate bar joined to that row's. Every port is labelled on metal
in the top cell. The drawn core is 355,600 um2. DRC in Magic and KLayout is clean and LVS matches
(`signoff run signoff/igd_core.toml` in the CI run of the results, SIGNOFF PASS, which also catches
the planted cascode-marker fault).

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
layout and its extraction, and calls `make test`. On a clean clone with 8 cores it took 15.0 minutes
(71 core-minutes).

These targets are run by hand and are not part of CI.

| Target | What it does | Time on 8 cores |
|---|---|---|
| `make tt` | every bench at the typical corner over its supply and temperature points, with mismatch | not timed with the present benches |
| `make schematic` | every bench on the schematic of every cell at the three corners, for the results table | about 7 minutes |
| `make curves` | the model at tt, ss and ff and the sparam bench at each corner's own supply and temperature, drawn by doc/figures/curves.py into the datasheet's curves | about 5 minutes |
| `make loadpull` | the load-pull of T3's primary and the auxiliary width, each point drawn and extracted, writing doc/load_pull.rst and its plot | about 16 minutes for 9 points, when last run |
| `make crossed` | each block's shortest bench at four crossed corners, writing doc/crossed_corners.rst | about 10 minutes |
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
| spice | top level with its input and output networks, transformers, and the drawn core's wire loads for the schematic copies |
| benches | ngspice decks, each run by signoff at every corner, and the package model that every deck includes |
| igloo | measurement code that reads the raw files of the benches, the behavioural model (igloo/model.py), the results tables, the load-pull and the crossed-corner runs |
| signoff | configurations, the locked limits, the pending list |
| tests | pytest cases, their inputs in tests/cases, planted faults in tests/faults |
| doc | the datasheet (doc/datasheet.rst), design review, design failures, load-pull, crossed corners, and the figures with the script that draws the curves |

## Cells

| Cell | Source | Contents |
|---|---|---|
| igd_driver | xschem/igd_driver.sch | driver pair, replica under a thick-oxide cascode on vdd, centre-tap feed and bypass, drain drop and bypass, neutralisation, T1 and T2 tuning and shunts, gate short released by bias_ready |
| igd_core | xschem/igd_core.sch, layout/igd_core.tcl | main pair, auxiliary pair with MIM coupling, cascode pair with gate feed and bypass, main replica under a thick-oxide cascode on cascode_gate, auxiliary replica, supply decoupling with its snubber |
| igd_bias | xschem/igd_bias.sch | reference input with its disable switch and hold sink, pfet mirror that feeds the replica stacks and sources ib_aux, switches that stop the outputs, level-shift dividers for vb_drv and vb_main, bias-ready comparator with a start-up pull-down on the mirror gate |
| igd_enable | xschem/igd_enable.sch | inverter and NAND for en_b and aux_off, pull-downs on the bias nodes |
| igloo_drive | spice/igloo_drive.spice | the four cells, the three lumped transformers of spice/transformers.spice, the shielded input pad and its return, the resistor across T1's primary, the output pad and tuning MIM, T3's centre-tap trap and feed with their routes, and the ammeters on T2 and T3 |

| Device | Size | Reason |
|---|---|---|
| driver pair | 2 x 153 um (34 x 4.5 um) | gain at 1.35 V and 85 C with T1's step-up near unity |
| main pair | 2 x 900 um (225 x 4 um), 48 um replica (12 x 4 um) | stays out of deep triode at the current peak at the same idle current |
| auxiliary pair | 2 x 540 um (108 x 5 um) | the load-pull's choice at ss, 1.35 V, 85 C |
| cascode pair | 2 x 8000 um (1600 x 5 um), thick oxide | carries the 100 mA peak at ss, 1.35 V, -40 C with its gate at vdd |
| main replica cascode | 450 um (90 x 5 um), thick oxide, gate on cascode_gate | the main cascode's finger at about its current density, so the replica drain sits at the main drains |
| driver replica cascode | 240 um (48 x 5 um), thick oxide, gate on vdd | moves the replica drain with the supply as the driver drains move |
| input resistor | 133 ohm, res_high_po across T1's primary | absorbs the drive that T1 would reflect, without more gate swing |

The RF devices and the core's replicas are written as one finger repeated by mult, in the
schematics as in the merged extraction, so that each finger keeps the kit's own body resistors and
each replica biases its pair as the layout draws it.

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 50 ohm single-ended, through a shielded pad and T1 |
| rf_in_ret | input | return of T1's primary and of the rf_in pad's shield, tied on the board to the source's ground |
| rf_out | output | 50 ohm single-ended, T3 secondary with a 0.2 pF pad, returned through vss |
| en | input | CMOS level, high enables |
| mode | input | CMOS level, high selects high-power mode |
| iref | input | 20 uA reference current, sunk by a diode-connected nfet in every state (0.72 to 0.80 V while disabled) |
| vdd | supply | 1.35 to 1.65 V |
| vss | ground | chip ground, down-bonded |

Every transformer has coupling 0.7 and Q 12 per whole winding at 2.4 GHz. A centre-tapped winding is
two halves whose values are derived from the whole winding, and tests/test_transformers.py checks
the end-to-end figures in .ac.

| Transformer | Primary | Secondary |
|---|---|---|
| T1, input balun | 3.95 nH, with 133 ohm across it | 11.98 nH, centre-tapped, with about 150 fF and 1.26 kohm across it |
| T2, interstage | 4.89 nH, centre-tapped, with 34 fF and 212 ohm across it | 4.41 nH, centre-tapped |
| T3, output | 1.36 nH, centre-tapped | 1.56 nH with 1.53 pF of MIM and the pad |

T3's centre tap has a trap of four 28.5 um MIMs (about 6.5 pF) to ground, which series-resonates the
common mode of the two primary halves near 4.8 GHz, and is fed from vdd through a 0.75 nH winding
(Q 12) damped by 9.6 ohm in parallel. The trap and the feed each leave the tap through an estimated
50 pH of route. The cmz bench holds the common-mode impedance of each cascode drain at 4.8 GHz, taken
against chip ground, under 6.5 ohm at every corner (zcm_hp, zcm_lp) and prints the driver drains'
figure beside it.
