IGLOO-DRIVE datasheet
=====================

IGLOO-DRIVE is a 2.4 GHz dual-mode differential power-amplifier driver on SKY130 that delivers
16 dBm or more into 50 ohm from 3 dBm of drive and keeps its efficiency at back-off. A single-ended
50 ohm input is split by a lumped balun (T1) onto a common-source driver pair, and an interstage
transformer (T2) drives the dual-mode power stage. There a main pair biased in class AB and an
auxiliary pair biased in class C share one thick-oxide common-gate cascode pair, and the output
transformer (T3) combines the two halves into the 50 ohm load. A MIM trap at T3's centre tap shorts
the second harmonic of the cascode drains. In high-power mode both pairs conduct. In low-power mode
the auxiliary bias is pulled to ground, so only the main pair draws current. The stage is the
dual-mode power stage of Design and Implementation of 60 GHz CMOS Power Amplifiers (chapter 4),
moved to 2.4 GHz, to a 1.5 V supply and to lumped transformers.

The input is matched to the source by a resistor across T1's primary and a shunt at the driver's
gates, which absorb the drive that the balun would reflect without raising the gate swing. T1's
primary and the shield under the rf_in pad return through a pin of their own, so the output current
in chip ground closes no loop through the input. Each bias replica sits under a thick-oxide cascode,
so that its drain follows its pair's drain over supply, and the driver's gate short is released only
once the bias is ready.

::

   rf_in ----- pad - T1 -+- driver pair -- T2 --+- main pair (AB) ---+- cascode pair -- T3 - pad - rf_out
   rf_in_ret -+- 133 ohm   ct_drv  nfet_01v8  ct_main +- aux pair (C) -----+   g5v0d10v5     |
                       drain feed: vdd - drop - T2 primary centre tap          T3 centre tap: trap to vss,
   iref - igd_bias - mirror - replica stacks (cascode, level shift)            damped feed from vdd
                   - vb_drv, vb_main, vb_aux, bias_ready - driver gate short
   en, mode - igd_enable - pull-downs on vb_drv, vb_main, vb_aux

Pins
----

The table below is written from the run named in it. Levels of en and mode come from the levels
bench, which ramps each pin from 0 to vdd and back over 2 us with no drive and finds where the bias
node it controls crosses half its final value. They are fractions of vdd over every corner, supply
and temperature, and the difference between rising and falling is mostly the bias's settling during
the ramp. Drive en and mode from CMOS logic on the same vdd.

.. pins: written by python3 -m igloo.report, not edited by hand

From the run of .ci/run on a clean clone of commit 1b5614c, in which igd_bias SIGNOFF PASS, igd_core SIGNOFF PASS, igd_driver SIGNOFF PASS, igd_enable SIGNOFF PASS, igloo_drive SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Levels, range and load
     - While disabled
   * - rf_in
     - input
     - 50 ohm single-ended, through a shielded pad and T1. The greatest S11 from 2.4 to 2.5 GHz is -14.202 to -11.552 dB over the corners in high power and -14.156 to -11.573 dB in low power
     - the driver's gates are shorted to their centre tap
   * - rf_in_ret
     - input
     - return of T1's primary and the pad's shield, tied on the board to the source's ground
     - as enabled
   * - rf_out
     - output
     - 50 ohm single-ended, from T3 and a 0.2 pF pad, returned through vss. The greatest S22 from 2.4 to 2.5 GHz is -1.303 to -0.677 dB over the corners in high power and -1.267 to -0.577 dB in low power
     - no output
   * - en
     - input
     - CMOS, high enables. The main bias turns on at 0.479 to 0.588 of vdd while en rises and off at 0.425 to 0.513 while it falls. rf_out is within 1 dB of its final amplitude 11.250 to 26.250 ns after en rises (high power, 3 dBm)
     - low
   * - mode
     - input
     - CMOS, high selects high power. The auxiliary bias turns on at 0.480 to 0.574 of vdd and off at 0.314 to 0.494. At 6 dBm and 1.65 V, rf_out stays within 0.1 dB of its amplitude at 68 ns from 42.083 to 56.250 ns after mode rises, and of its amplitude at 18 ns from 4.167 to 12.917 ns after it falls. The output has not settled at either instant, because the auxiliary bias is still charging after a rise and the output is still recovering from a dip below its low-power amplitude after a fall, so it reaches 0.1 dB of its final amplitude later than these times
     - no effect
   * - iref
     - input
     - 20 uA from an external reference, sunk by a diode-connected nfet at 0.757 to 0.799 V. The rows are held at 20 uA only
     - 0.756 V, still sinking 20.089 uA (tt, 1.65 V, 27 C)
   * - vdd
     - supply
     - 1.35 to 1.65 V. Idle current 19.317 mA in low-power mode, and 186.5 mW of supply power in high-power mode at 3 dBm (tt, 1.5 V, 27 C). Decoupled on chip, reached through 1 nH and 0.1 ohm of bond wire
     - 0.758 to 1.447 uA over every corner, supply and temperature
   * - vss
     - ground
     - chip ground, down-bonded (0.1 nH and 0.05 ohm in the benches)
     - as enabled

.. end of pins

.. list-table::
   :header-rows: 1

   * - en
     - mode
     - State
     - What draws current
   * - high
     - high
     - high-power mode
     - driver pair, main pair in class AB, auxiliary pair in class C
   * - high
     - low
     - low-power mode
     - driver pair and main pair, auxiliary bias pulled to ground
   * - low
     - either
     - disabled
     - no stage is biased, every bias node is pulled to ground and the driver's gates are shorted to
       their centre tap

Both pins are static. The cascode gates stay at vdd in every state. While disabled, the reference
branch of the mirror is opened at the drain of M2 and iref stays on its diode, so no node rises with
the reference still forced into the pin, and a 1 uA sink from iref holds the mirror gate a
subthreshold gate voltage below vdd so that the bias restarts quickly. Most of the disabled supply
current is that sink. The driver's gate short opens only once the bias-ready comparator in igd_bias
sees vb_drv near its final value, at power-up as after an enable edge, and en falling closes it at
once.

The integrator provides what the benches assume: a supply reached through about 1 nH and 0.1 ohm of
bond wire (the on-chip decoupling of 100 pF with a 3 ohm, 200 pF snubber damps that resonance),
chip vss down-bonded through about 0.1 nH and 0.05 ohm, rf_in_ret tied to the source's ground and
not to chip vss, and a 20 uA reference. The stability rows also hold with 0.3 nH of ground bonds.

Operating conditions
--------------------

Every figure below holds over a supply of 1.35 to 1.65 V and a temperature of -40 to 85 C at the
three process corners of the specification: tt (1.5 V, 27 C), ss with high resistors and
capacitors (1.35 V, -40 C) and ff with low resistors and capacitors (1.65 V, -40 C). Each binding
row is swept at each corner over 1.35 and 1.65 V and over -40 and 85 C. The benches reach the IP
through benches/package.spice: vdd through 1 nH and 0.1 ohm of bond wire, chip vss to the bench
ground through 0.1 nH and 0.05 ohm of down-bonds (0.3 nH for the rows ending in _ground), and iref
from a 20 uA source with 10 Mohm in parallel, fed from a supply of its own. They drive rf_in from a
50 ohm source whose amplitude ramps in over 20 ns (benches/source.spice), with rf_in_ret tied to the
source's ground, and load rf_out with 50 ohm to the bench ground. The drive is given as available
power at 2.4 GHz.

Results
-------

Each row's figure is the worst over every corner, supply and temperature that the row names, and
for a row with two limits the one nearer a limit. A row without a limit gives the span of its
values. The binding rows run on the drawn and extracted netlists of all four cells ("extracted").
The rows ending in _sch run on renamed schematic copies of every cell with the drawn cells' wire
loads ("schematic"). The eta row runs on the lumped output network alone, and the model rows come
from the Python model against the extracted cells at the same corner. Rows marked stretch gate
nothing. pq_lp_mismatch, iq_spread and imbalance come from 30 fixed-seed mismatch samples of the
quiescent bench at tt, 1.5 V, 27 C.

.. results: written by python3 -m igloo.report, not edited by hand

From the run of .ci/run on a clean clone of commit 1b5614c, in which igd_bias SIGNOFF PASS, igd_core SIGNOFF PASS, igd_driver SIGNOFF PASS, igd_enable SIGNOFF PASS, igloo_drive SIGNOFF PASS.

.. csv-table::
   :header: "Row", "Limit", "Worst or span", "Where", "From", "Verdict"

   "pout_hp", "at least 14 dBm", "16.279 dBm", "ss temp=85 vdd=1.35", "extracted", "met"
   "pae_hp", "at least 22 %", "30.374 %", "ss temp=85 vdd=1.35", "extracted", "met"
   "pout_lp", "at least 8 dBm", "13.411 dBm", "ff temp=85 vdd=1.35", "extracted", "met"
   "pae_lp", "at least 12 %", "25.181 %", "ff temp=85 vdd=1.65", "extracted", "met"
   "gain_hp", "at least 14 dB", "15.349 dB", "ff temp=85 vdd=1.35", "extracted", "met"
   "gain_lp", "at least 14 dB", "14.511 dB", "ff temp=85 vdd=1.35", "extracted", "met"
   "flat_hp", "at most 3 dB", "2.816 dB", "ss temp=-40 vdd=1.35", "extracted", "met"
   "flat_lp", "at most 3 dB", "2.722 dB", "ff temp=-40 vdd=1.65", "extracted", "met"
   "k_hp", "at least 1", "10.792", "ss temp=-40 vdd=1.65", "extracted", "met"
   "k_lp", "at least 1", "11.093", "ss temp=-40 vdd=1.65", "extracted", "met"
   "delta_hp", "at most 1", "0.761", "ff temp=-40 vdd=1.35", "extracted", "met"
   "delta_lp", "at most 1", "0.761", "ff temp=-40 vdd=1.35", "extracted", "met"
   "k_hp_sch", "at least 1", "11.003", "ss temp=-40 vdd=1.65", "schematic", "met"
   "k_lp_sch", "at least 1", "11.314", "ss temp=-40 vdd=1.65", "schematic", "met"
   "delta_hp_sch", "at most 1", "0.761", "ff temp=-40 vdd=1.35", "schematic", "met"
   "delta_lp_sch", "at most 1", "0.761", "ff temp=-40 vdd=1.35", "schematic", "met"
   "vpeak_1v8", "at most 1.95 V", "1.845 V", "ff temp=-40 vdd=1.65", "extracted", "met"
   "vpeak_5v0", "at most 5 V", "3.205 V", "ff temp=-40 vdd=1.65", "extracted", "met"
   "pq_lp", "at most 40 mW", "32.900 mW", "tt temp=85 vdd=1.65", "extracted", "met"
   "pq_lp_mismatch", "at most 40 mW, each of 30 samples", "30.132 mW", "tt sample 2", "extracted", "met"
   "iq_spread", "none, stretch, sigma/mean of 30 samples", "0.02714", "tt, sigma/mean of 30 samples", "extracted", "no limit"
   "imbalance", "none, stretch, 3sigma of 30 samples", "-3.117 to 2.777 %", "tt, 3sigma of 30 samples", "extracted", "no limit"
   "quiet", "at most -54 dBV", "-94.669 dBV", "ss", "extracted", "met"
   "function_tt", "at least 14 dBm", "18.118 dBm", "tt", "extracted", "met"
   "function", "at least 14 dBm", "17.119 dBm", "ss", "extracted", "met"
   "startup", "at most 0.1 dB", "1.818e-05 dB", "ss", "extracted", "met"
   "eta", "at most 0.2 dB", "0.02633 dB", "ff", "lumped netlist", "met"
   "model_hp", "at most 0.5 dB", "0.152 dB", "ff", "model", "met"
   "model_lp", "at most 0.5 dB", "0.242 dB", "ss", "model", "met"
   "op1db_hp", "at least 12 dBm, stretch", "16.964 dBm", "ss", "model", "met, stretch"
   "imd3_hp", "at most -25 dBc, stretch", "-23.088 dBc", "ss", "model", "missed, stretch"
   "spur_hp", "at most -40 dBc", "-59.468 dBc", "tt temp=-40 vdd=1.35", "extracted", "met"
   "spur_lp", "at most -40 dBc", "-43.148 dBc", "ss temp=-40 vdd=1.35", "extracted", "met"
   "spur_cm_hp", "at most -40 dBV", "-46.876 dBV", "tt temp=-40 vdd=1.35", "extracted", "met"
   "spur_cm_lp", "at most -40 dBV", "-40.197 dBV", "ss temp=-40 vdd=1.35", "extracted", "met"
   "spur_function", "at most -40 dBc", "-79.175 dBc", "ss", "extracted", "met"
   "zcm_hp", "at most 6.5 ohm", "5.224 ohm", "ff", "extracted", "met"
   "zcm_lp", "at most 6.5 ohm", "5.228 ohm", "ff", "extracted", "met"
   "main_supply", "from -10 to 10 %", "6.181 %", "tt", "extracted", "met"
   "driver_supply", "from -10 to 10 %", "1.862 %", "tt", "extracted", "met"
   "main_supply_corners", "from -10 to 10 %, stretch", "9.572 %", "ss", "extracted", "met, stretch"
   "driver_supply_corners", "from -10 to 10 %, stretch", "4.648 %", "ss", "extracted", "met, stretch"
   "bias_startup", "at most 45 ns", "38.831 ns", "ss temp=-40", "extracted", "met"
   "bias_loop_main", "at least 45 deg", "90.302 deg", "ss temp=-40 vdd=1.65", "extracted", "met"
   "bias_loop_driver", "at least 45 deg", "73.116 deg", "tt temp=-40 vdd=1.65", "extracted", "met"
   "ioff", "at most 5 uA", "0.994 uA", "tt temp=27 vdd=1.65", "extracted", "met"
   "ioff_corners", "none, stretch", "0.758 to 1.447 uA", "12 points", "extracted", "no limit"
   "vgd_driver", "at most 1.85 V", "1.702 V", "ff temp=85 vdd=1.65", "extracted", "met"
   "s11_hp", "at most -10 dB", "-11.552 dB", "ss temp=85 vdd=1.65", "extracted", "met"
   "s11_lp", "at most -10 dB", "-11.573 dB", "ss temp=85 vdd=1.65", "extracted", "met"
   "k_hp_ground", "at least 1", "4.823", "ss lgnd=0.3n temp=-40 vdd=1.65", "extracted", "met"
   "k_lp_ground", "at least 1", "4.997", "ss lgnd=0.3n temp=-40 vdd=1.65", "extracted", "met"
   "delta_hp_ground", "at most 1", "0.761", "ff lgnd=0.3n temp=-40 vdd=1.35", "extracted", "met"
   "delta_lp_ground", "at most 1", "0.761", "ff lgnd=0.3n temp=-40 vdd=1.35", "extracted", "met"
   "en_rise", "none, stretch", "0.479 to 0.588", "12 points", "extracted", "no limit"
   "en_fall", "none, stretch", "0.425 to 0.513", "12 points", "extracted", "no limit"
   "mode_rise", "none, stretch", "0.480 to 0.574", "12 points", "extracted", "no limit"
   "mode_fall", "none, stretch", "0.314 to 0.494", "12 points", "extracted", "no limit"
   "iref_on", "none, stretch", "0.757 to 0.799 V", "3 points", "extracted", "no limit"
   "turn_on", "none, stretch", "11.250 to 26.250 ns", "3 points", "extracted", "no limit"
   "mode_up", "none, stretch", "42.083 to 56.250 ns", "6 points", "extracted", "no limit"
   "mode_down", "none, stretch", "4.167 to 12.917 ns", "6 points", "extracted", "no limit"
   "s22_hp", "none, stretch", "-1.303 to -0.677 dB", "12 points", "extracted", "no limit"
   "s22_lp", "none, stretch", "-1.267 to -0.577 dB", "12 points", "extracted", "no limit"

.. end of results

The spur rows hold the largest line of rf_out, or of a common-mode sum of any stage, that is no
harmonic of the drive, so they would show an oscillation. A bias that is still settling in the
measurement window shows there too, as lines that fall with frequency from the window's lowest, and
that drift, not an oscillation, sets spur_cm_lp at ss, 1.35 V, -40 C: in the run above the common
mode of the driver drains and of the main gates still moves by tens of millivolts between 40 and
50 ns after the enable edge. zcm is the common-mode impedance of a
cascode drain at 4.8 GHz, which the centre-tap trap holds low. main_supply and driver_supply are
each pair's idle change from 1.35 to 1.65 V, bias_loop_main and bias_loop_driver the phase margins of
the two replica loops by Tian's method at the top of each stack, and bias_startup the settling of
both replica gates within 1 % from the enable edge. vgd_driver is the driver's drain maximum less
gate minimum over every state of the peak bench, which starts with vdd rising from 0 in 10 ns with
en high and the drive present.

Figures at named points
-----------------------

The benches print more than their rows judge. The table gives those that explain the margins, from
the same run.

.. points: written by python3 -m igloo.report, not edited by hand

From the run of .ci/run on a clean clone of commit 1b5614c, in which igd_bias SIGNOFF PASS, igd_core SIGNOFF PASS, igd_driver SIGNOFF PASS, igd_enable SIGNOFF PASS, igloo_drive SIGNOFF PASS.

================================  =================  ======  ===========================================================
Bench and point                   Figure             Value   Meaning
================================  =================  ======  ===========================================================
drive_hp at ss temp=85 vdd=1.35   pout_dbm           16.279  output, high power, 3 dBm
drive_hp at ss temp=85 vdd=1.35   pae_pct            30.374  PAE
drive_hp at ss temp=85 vdd=1.35   psupply_mw         133.2   supply power
drive_hp at ss temp=85 vdd=1.35   ipeak_ma           128.9   peak current into a cascode drain node
drive_hp at ss temp=85 vdd=1.35   vds_main_v         0.418   voltage across the main pair at that peak
drive_hp at ss temp=85 vdd=1.35   vds_cascode_v      0.451   voltage across the cascode at that peak
drive_hp at ss temp=85 vdd=1.35   vgs_cascode_v      1.033   cascode gate to source at that peak
drive_hp at ss temp=-40 vdd=1.35  pout_dbm           17.128  output, high power, 3 dBm
drive_hp at ss temp=-40 vdd=1.35  ipeak_ma           143.8   peak current into a cascode drain node
drive_hp at ss temp=-40 vdd=1.35  vds_main_v         0.332   voltage across the main pair at that peak
drive_hp at ss temp=-40 vdd=1.35  vds_cascode_v      0.457   voltage across the cascode at that peak
quiescent at tt                   iq_ma              19.317  supply current, low power, no drive, 1.5 V, 27 C
quiescent at tt                   pq_mw              28.975  supply power, same point
quiescent at tt                   i_main_lp_ma       12.893  main pair, both sides
quiescent at tt                   i_driver_lp_ma     5.558   driver pair
quiescent at tt                   i_main_hp_ma       13.655  main and auxiliary pairs in high-power mode
tracking at tt                    main_change_pct    6.181   main pair's idle change from 1.35 to 1.65 V, 27 C
tracking at tt                    driver_change_pct  1.862   driver pair's idle change, same
function at tt                    pout_dbm           18.118  output from the enable edge, high power, 3 dBm, 1.5 V, 27 C
function at tt                    psupply_mw         186.5   supply power, same point
peak at ff temp=-40 vdd=1.65      vgate_driver_v     0.708   half the driver's differential gate swing, 6 dBm
peak at ff temp=-40 vdd=1.65      vgs_driver         1.473   driver gate to source, every state
cmz at tt                         zcm_driver_hp_ohm  43.855  common-mode impedance of a driver drain at 4.8 GHz
================================  =================  ======  ===========================================================

.. end of points

At ss, 1.35 V, 85 C in high-power mode the drive_hp bench finds the peak current into each cascode
drain node (from the ammeters on T3's primary, so it includes the current into the drain
capacitance) and, at that instant, the voltage across the main pair and across the cascode. The
stack carries the peak with the main pair out of deep triode, and the centre-tap trap keeps the
second harmonic off the cascode drains (doc/failures.rst records what the trap and the wider main
pair were each worth). The quiescent figures split the low-power idle current between the main pair,
the driver and the rest (bias, replica stacks, level shifts and enable). The match returns no gain:
the driver's gate swing at 6 dBm, ff, 1.65 V, -40 C stays below the 0.724 V that the design gave
before the match (doc/failures.rst).

Devices and passives
--------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - driver pair
     - 2 x 153 um (34 x 4.5 um)
     - gain at 1.35 V and 85 C with T1's step-up near unity
   * - main pair
     - 2 x 900 um (225 x 4 um), 48 um replica (12 x 4 um)
     - stays out of deep triode at the current peak at the same idle current
   * - auxiliary pair
     - 2 x 540 um (108 x 5 um)
     - the load-pull's choice at ss, 1.35 V, 85 C
   * - cascode pair
     - 2 x 8000 um (1600 x 5 um), thick oxide
     - carries the 100 mA peak at ss, 1.35 V, -40 C with its gate at vdd
   * - main replica cascode
     - 450 um (90 x 5 um), thick oxide, gate on cascode_gate
     - the main cascode's finger at about its current density, so the replica drain sits at the main
       drains
   * - driver replica cascode
     - 240 um (48 x 5 um), thick oxide, gate on vdd
     - moves the replica drain with the supply as the driver drains move
   * - input resistor
     - 133 ohm, res_high_po across T1's primary
     - absorbs the drive that T1 would reflect, without more gate swing

The RF devices and the core's replicas are written as one finger repeated by mult, in the
schematics as in the merged extraction, so that each finger keeps the kit's own body resistors and
each replica biases its pair as the layout draws it.

Every transformer has coupling 0.7 and Q 12 per whole winding at 2.4 GHz. A centre-tapped winding is
two halves whose values are derived from the whole winding, and tests/test_transformers.py checks
the end-to-end figures in .ac.

.. list-table::
   :header-rows: 1

   * - Transformer
     - Primary
     - Secondary
   * - T1, input balun
     - 3.95 nH, with 133 ohm across it
     - 11.98 nH, centre-tapped, with about 130 fF and 1.26 kohm across it
   * - T2, interstage
     - 4.89 nH, centre-tapped, with about 15 fF and 200 ohm across it
     - 4.41 nH, centre-tapped
   * - T3, output
     - 1.36 nH, centre-tapped
     - 1.56 nH with 1.53 pF of MIM and the pad

T3's centre tap has a trap of four 28.5 um MIMs (about 6.5 pF) to ground, which series-resonates the
common mode of the two primary halves near 4.8 GHz, and is fed from vdd through a 0.75 nH winding
(Q 12) damped by 9.6 ohm in parallel. The trap and the feed each leave the tap through an estimated
50 pH of route. The cmz bench holds the common-mode impedance of each cascode drain at 4.8 GHz, taken
against chip ground, within its row at every corner and prints the driver drains' figure beside it.

Behavioural model
-----------------

igloo/model.py holds the model's equations and fits, and igloo/model_bench.py is the command bench
of the same configuration that feeds it. At each corner the bench runs the whole amplifier on the
renamed schematic copies at -20, -10, -4, 0 and +6 dBm of drive in each mode, so that 3 dBm is never
a fitted point, and reads the fundamental power into T3's primary, its phase against the source and
the mean supply current. The model fits four forms to those five points.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Form
   * - AM-AM at T3's primary
     - Rapp, b = g a / (1 + (g a / s)^(2p))^(1/(2p)), with its linear gain allowed to rise with drive as
       g = g0 (1 + (a / a_x)^2)^(1/2), a and b the square roots of the available and delivered power
   * - AM-PM
     - Saleh, phi = phi0 + alpha a^2 / (1 + beta a^2)
   * - supply current
     - I = I0 + I1 b + I2 b^2, against the output amplitude b
   * - output-transformer loss
     - eta = k^2 Q1 Q2 / (1 + sqrt(1 + k^2 Q1 Q2))^2 with k = 0.7 and Q1 = Q2 = 12, which is 0.789 (-1.03 dB)

The gain term stands for the class C pair and the class AB main pair turning on with drive, which
the plain Rapp form cannot follow. The efficiency form is equation 3.44 of Design and Implementation
of 60 GHz CMOS Power Amplifiers (section 3.4.2), the efficiency of a transformer into its optimum
load, and the model takes it from the specification's k and Q, not from the netlist. The eta bench
checks that the lumped T3, with its tuning MIM, pad and 50 ohm load, is within 0.2 dB of it, with its
primary driven from its conjugate match, and that the centre-tap trap and feed do not move it. A T3
whose winding resistance is wrong, as in the planted fault, therefore shows both in the eta row and
as disagreement between the model and the transistors.

The model predicts the output at 3 dBm and the bench simulates the configured netlist, with every
cell extracted, at 3 dBm in each mode. From the fitted curves the model derives the records that are
too long for CI: the output 1 dB compression point against the small-signal gain, the PAE at output
back-off from the 3 dBm point, and two-tone IMD3 with two tones 10 MHz apart whose combined output is
6 dB below the single-tone output at 3 dBm. The model has no memory, so its IMD3 does not depend on
the tone spacing. The tables give, per corner at that corner's own supply and temperature, the
agreement, the records and the fitted parameters. With the parameters the model can be used without
the flow: the output power into 50 ohm at an available drive a^2 is eta b^2, the supply power is
vdd I, and the phase is phi.

.. model: written by python3 -m igloo.report, not edited by hand

From the run of .ci/run on a clean clone of commit 1b5614c, in which igd_bias SIGNOFF PASS, igd_core SIGNOFF PASS, igd_driver SIGNOFF PASS, igd_enable SIGNOFF PASS, igloo_drive SIGNOFF PASS.

==============  ===========  =================  ===============  =============  ==================  ==============  ===============
Corner, mode    Model (dBm)  Transistors (dBm)  Difference (dB)  Model PAE (%)  Transistor PAE (%)  AM-AM rms (dB)  AM-PM rms (deg)
==============  ===========  =================  ===============  =============  ==================  ==============  ===============
tt, high-power  17.98        18.11              0.12             33.8           33.8                0.061           5.0
tt, low-power   17.49        17.58              0.10             33.3           33.7                0.039           5.0
ss, high-power  17.02        17.13              0.11             35.3           35.4                0.028           2.0
ss, low-power   16.16        16.40              0.24             33.8           34.4                0.026           2.0
ff, high-power  19.31        19.46              0.15             36.1           35.2                0.031           3.1
ff, low-power   18.98        19.11              0.13             36.1           36.1                0.037           3.5
==============  ===========  =================  ===============  =============  ==================  ==============  ===============

==============  ===========  ==========  ================  =============  =============  =============
Corner, mode    OP1dB (dBm)  IMD3 (dBc)  PAE at 3 dBm (%)  3 dB back-off  6 dB back-off  9 dB back-off
==============  ===========  ==========  ================  =============  =============  =============
tt, high-power  17.88        -27.5       33.8              28.6           21.4           14.4
tt, low-power   17.43        -26.2       33.3              27.1           19.7           13.1
ss, high-power  16.96        -23.1       35.3              30.2           22.4           14.8
ss, low-power   16.13        -21.5       33.8              26.3           18.4           12.1
ff, high-power  18.73        -29.9       36.1              33.0           26.0           17.5
ff, low-power   18.62        -32.9       36.1              31.9           24.7           16.6
==============  ===========  ==========  ================  =============  =============  =============

==============  =======  ======  ==========  =======  ============  =============  ==========  ==========  ========  =============  ========
Corner, mode    vdd (V)  g0      s (sqrt W)  p        a_x (sqrt W)  alpha (deg/W)  beta (1/W)  phi0 (deg)  I0 (A)    I1 (A/sqrt W)  I2 (A/W)
==============  =======  ======  ==========  =======  ============  =============  ==========  ==========  ========  =============  ========
tt, high-power  1.5      9.0573  0.28475     0.83611  0.0051162     1.182e+06      1e+05       -75.824     0.021629  0.036035       1.1066
tt, low-power   1.5      7.6841  0.26933     0.865    0.0055492     2.1329e+06     1e+05       -78.004     0.018747  0.090514       0.92106
ss, high-power  1.35     11.624  0.25268     1.332    0.0060676     2.6493e+06     1e+05       -89.292     0.021483  0.00021477     1.2531
ss, low-power   1.35     8.3909  0.22907     1.2934   0.0060752     4.4869e+06     1e+05       -96.024     0.01407   0.16296        0.66455
ff, high-power  1.65     16.694  0.33263     0.64715  0.0038692     -4.1142e+05    24593       -45.344     0.031747  -0.11058       1.3353
ff, low-power   1.65     12.69   0.32317     0.55636  0.0026337     -1.0478e+05    7389.4      -44.129     0.027118  -0.05311       1.1887
==============  =======  ======  ==========  =======  ============  =============  ==========  ==========  ========  =============  ========

.. end of model

Curves
------

.. figure:: figures/drive_curves.png

   Output power, gain and PAE against available drive, both modes, at tt (1.5 V, 27 C), ss (1.35 V,
   -40 C) and ff (1.65 V, -40 C). Lines are the model, circles the five simulated points of its
   sweep (schematic copies, taken through the efficiency form), and crosses the extracted cells at
   3 dBm. From ``make curves``, which runs the model bench with ``signoff sim`` at the three corners.

.. figure:: figures/sparam_curves.png

   S21, S11 with S22, and Rollett K against frequency, both modes, on the extracted cells at the
   same three points with 0.1 nH of ground, from the sparam bench in ``make curves``. The shaded
   bands are 2.2 to 2.7 GHz for S21 and 2.4 to 2.5 GHz for S11.

Layout
------

Each cell is drawn by a short Magic script under layout/ from a table of sizes at its top, with the
kit's device generators and the procedures of layout/common.tcl, and each has a configuration of
kind analog (signoff/CELL.toml) that passes Magic's and KLayout's DRC and LVS, judges its LEF
abstract and simulates its extracted netlist on one row of its own. The extraction is capacitance
only, and layout/merge_fingers.py merges the fingers of each device into one instance repeated by m,
which keeps every wiring capacitor and each finger's own body resistors. T1, T2, T3, the input
resistor and the pads are lumped models outside the drawn cells. The routes of T3's trap and feed
carry an estimated 50 pH each, and no other route inductance is modelled.

igd_core holds the power stage, its cascodes, the main and auxiliary replicas with the main
replica's thick-oxide cascode, the auxiliary coupling MIMs and the supply decoupling with its
snubber. Each side's main and auxiliary units are split into two rows, point-symmetric about the
side's centre, with the replicas on the differential axis between the sides, and the layout is
mirrored about that axis. The cascode pair sits in 16 rows beside them, and the replica cascode is
nine units on the axis, each beside one of the lowest cascode rows.

igd_driver holds the driver pair mirrored about the differential axis with its replica between the
sides, the cross-coupled neutralisation MIMs and the gate-short switches in mirrored pairs, the
tuning MIMs and shunts centred on the axis, and below them the replica cascode, the short's logic
and a bank with the centre-tap and drain-feed bypasses. Where the two neutralisation links cross the
axis one runs on met4 and the other on met5.

igd_bias draws the pfet mirror as three rows of identical two-finger units in shared diffusion,
with a dummy finger at each row end. The units are given to their outputs by a palindromic map, so
that every output's centroid is the array's centre, and the comparator's units sit beside that
centre in the middle row to keep its nodes short. The reference pair is a row of its own (M2, M2,
M1, M2, M2 with dummies), each output switch a shared-diffusion row, and the level-shift and sink
resistors stand in two stacks beside the switch rows. igd_enable places the inverter, the NAND, the
NAND's stack MIM and the three pull-downs in rows on supply rails with met3 tracks between them.

.. layout: written by python3 -m igloo.report, not edited by hand

From the LEF abstracts that Magic wrote in the same build.

==========  ==========  ===========  ==========
Cell        Width (um)  Height (um)  Area (um2)
==========  ==========  ===========  ==========
igd_core    418.4       850.0        355,606
igd_driver  72.6        265.2        19,252
igd_bias    143.7       68.1         9,792
igd_enable  25.7        22.8         587
==========  ==========  ===========  ==========

==========  ==========  =====  ======  ======
Cell        Pin         Layer  x (um)  y (um)
==========  ==========  =====  ======  ======
igd_core    gp          met3   232.4   688.7
igd_core    gn          met3   184.3   688.7
igd_core    ct_main     met1   208.4   647.8
igd_core    outp        met4   214.9   843.5
igd_core    outn        met4   201.9   843.5
igd_core    vb_main     met5   208.4   671.5
igd_core    vb_aux      met3   260.6   649.4
igd_core    ib_main     met4   210.5   782.2
igd_core    vdd         met5   208.4   396.0
igd_core    vss         met4   208.4   663.4
igd_driver  gp          met3   66.7    238.1
igd_driver  gn          met3   5.9     238.1
igd_driver  dp          met5   44.9    264.7
igd_driver  dn          met5   27.7    264.7
igd_driver  ct_drv      met4   42.5    221.7
igd_driver  vd_drv      met4   2.4     24.9
igd_driver  vb_drv      met3   6.2     211.5
igd_driver  ib_drv      met4   27.7    207.9
igd_driver  en_b        met3   55.8    187.7
igd_driver  bias_ready  met3   58.1    188.9
igd_driver  vdd         met5   9.4     7.6
igd_driver  vss         met4   72.1    234.7
igd_bias    iref        met3   8.4     7.3
igd_bias    ib_drv      met3   9.5     22.5
igd_bias    ib_main     met3   30.2    23.3
igd_bias    ib_aux      met3   64.2    24.1
igd_bias    vb_drv      met3   26.1    12.9
igd_bias    vb_main     met3   71.6    14.5
igd_bias    en_b        met3   8.6     20.9
igd_bias    aux_off     met3   63.2    21.7
igd_bias    en          met3   18.9    9.7
igd_bias    bias_ready  met3   29.3    13.7
igd_bias    vdd         met1   0.7     57.3
igd_bias    vss         met4   0.4     0.8
igd_enable  en          met3   2.7     4.6
igd_enable  mode        met3   1.1     5.6
igd_enable  en_b        met3   1.2     6.4
igd_enable  aux_off     met3   2.5     7.2
igd_enable  vb_drv      met3   7.3     8.8
igd_enable  vb_main     met3   9.4     9.6
igd_enable  vb_aux      met3   11.4    10.4
igd_enable  vdd         met1   0.9     14.8
igd_enable  vss         met1   0.9     0.2
==========  ==========  =====  ======  ======

.. end of layout

.. figure:: figures/igd_core_layout.png

   igd_core as drawn by layout/igd_core.tcl, with its ports, plotted by ``make figures``.

.. figure:: figures/igd_driver_layout.png

   igd_driver as drawn by layout/igd_driver.tcl.

.. figure:: figures/igd_bias_layout.png

   igd_bias as drawn by layout/igd_bias.tcl.

.. figure:: figures/igd_enable_layout.png

   igd_enable as drawn by layout/igd_enable.tcl.

Changes from the 60 GHz dual-mode design
----------------------------------------

The reference design (Design and Implementation of 60 GHz CMOS Power Amplifiers, sections 4.1 and
4.2.1) is a three-stage 60 GHz PA in 65 nm CMOS at 1.2 V. Its power stage is a common-source
differential pair of units, each a 72 um class A main transistor beside a 24 um auxiliary
transistor biased near threshold, combined by an EM-modelled stacked transformer. IGLOO-DRIVE keeps
the idea of a main unit that sets the gain and an auxiliary unit that adds current near saturation,
and changes the following.

.. list-table::
   :header-rows: 1

   * - Change
     - Why
   * - Lumped transformers (k = 0.7, Q = 12 per winding) in place of EM-modelled stacked ones
     - At 2.4 GHz a transformer is several nanohenries and no EM solver is part of this flow. The
       specification fixes k and Q, so T3's loss follows the optimum-load form of section 3.4.2 of the
       thesis, and T3 is sized to terminate 50 ohm near its optimum load (An ultra-wideband CMOS PA
       with dummy filling for reliability, section 2.1), which the eta row checks.
   * - A 1.35 to 1.65 V supply in place of 1.2 V, and one supply for every stage
     - The specification's supply. The 60 GHz design raised the power stage to 1.4 V for its
       high-power mode. Here the mode pin alone switches the auxiliary bias.
   * - A thick-oxide (g5v0d10v5) common-gate cascode on the dual-mode pair, with its gate at vdd
     - With an inductive load the drains swing to about twice the supply, which a 1.8 V device cannot
       hold. The cascode takes the swing (vpeak_5v0), and the 1.8 V main and auxiliary pairs stay
       under 1.95 V (vpeak_1v8).
   * - A main pair in class AB rather than class A, and a two-stage chain
     - A class A main pair at the 60 GHz design's 300 uA/um would draw over 0.5 A, against the
       specification's 40 mW of quiescent power. The driver and power stage alone meet the gain rows
       at 2.4 GHz.
   * - The main-to-auxiliary width ratio re-swept by load-pull: 2 x 900 um main and 2 x 540 um
       auxiliary (37.5 % of the stage), against 72 and 24 um (25 %) at 60 GHz
     - The thesis chose its ratio from gain and power at 60 GHz (its figure 4.4, gain peaking near
       30 %). Here the ratio and T3's primary were swept together at ss, 1.35 V, 85 C, each point
       drawn and extracted, with the low-power and quiescent rows as constraints (doc/load_pull.rst).
   * - A MIM trap at T3's centre tap with a damped feed from vdd
     - The cascode drains carry about 3 pF a side, and with T3's common-mode inductance they would
       resonate near the second harmonic. The trap series-resonates the centre tap at 4.8 GHz and
       holds the common-mode impedance of each drain low (zcm rows), so the drains keep their
       fundamental swing.

The load-pull that chose the width ratio and T3's primary is recorded with its table in
doc/load_pull.rst. It ran before the package model, the input match, the replica tracking and the
drawing of the other three cells, and ``make loadpull`` has not been run since.

Other runs
----------

``make crossed`` runs each block's shortest bench at four corners outside the specification's
three, and doc/crossed_corners.rst holds its last run. ``make lpstudy`` sweeps low-power options
that would make the mode pin save supply power at back-off, and doc/lp_study.rst holds its last run.

Known limits
------------

The limits below are known. Those that are rows stand on the project's pending list, signoff/pending,
which CI prints with each figure.

- At ss with low resistors and capacitors, a corner outside the specification's three, the gain
  rows fall below the 14 dB that the specification holds at its own corners (doc/crossed_corners.rst).
- The model's imd3_hp misses the stretch row's -25 dBc at ss. More main-pair current meets it but
  takes binding quiescent margin, so the bias is kept (doc/failures.rst).
- Low-power mode saves little supply power at back-off (doc/lp_study.rst), so the closed loop from
  an on-chip power detector to the mode pin is not built and stays on the pending list as later work.
- T1, T2, T3 and the pads are lumped models, the shield under the rf_in pad is an estimate, and the
  drawn cells' extraction is capacitance only.
