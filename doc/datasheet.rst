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

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rf_in
     - input
     - 50 ohm single-ended, through a shielded pad and T1
   * - rf_in_ret
     - input
     - return of T1's primary and of the rf_in pad's shield, tied on the board to the source's ground
   * - rf_out
     - output
     - 50 ohm single-ended, T3's secondary with a 0.2 pF pad, returned through vss
   * - en
     - input
     - CMOS level, high enables
   * - mode
     - input
     - CMOS level, high selects high-power mode
   * - iref
     - input
     - 20 uA reference current, sunk by a diode-connected nfet in every state
   * - vdd
     - supply
     - 1.35 to 1.65 V
   * - vss
     - ground
     - chip ground, down-bonded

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
branch of the mirror is opened at the drain of M2 and iref stays on its diode, and a 1 uA sink from
iref holds the mirror gate a subthreshold gate voltage below vdd so that the bias restarts quickly.
The disabled bench of the run below gives these figures over every corner, supply and temperature.

.. list-table::
   :header-rows: 1

   * - Disabled (en low, no drive)
     - At tt, 27 C
     - Over every corner
   * - current into vdd
     - 0.95 to 0.99 uA
     - 0.75 to 1.45 uA
   * - iref voltage
     - 0.756 V
     - 0.720 to 0.798 V
   * - iref current, from the reference source
     - 20.06 to 20.09 uA
     - 20.06 to 20.09 uA

From the enable edge, the replica gates settle within 1 % in at most 41.1 ns (tracking bench, ss,
-40 C), and the driver's gate short opens once bias_ready rises.

Operating conditions
--------------------

Every figure below holds over a supply of 1.35 to 1.65 V and a temperature of -40 to 85 C at the
three process corners of the specification: tt (1.5 V, 27 C), ss with high resistors and
capacitors (1.35 V, -40 C) and ff with low resistors and capacitors (1.65 V, -40 C). Each binding
row is swept at each corner over 1.35 and 1.65 V and over -40 and 85 C. The benches reach the IP
through benches/package.spice: vdd through 1 nH and 0.1 ohm of bond wire, chip vss to the bench
ground through 0.1 nH and 0.05 ohm of down-bonds (0.3 nH for the rows ending in _ground), and iref
from a 20 uA source with 10 Mohm in parallel, fed from a supply of its own. They drive rf_in from a
50 ohm source whose amplitude ramps in over 20 ns, with rf_in_ret tied to the source's ground, and
load rf_out with 50 ohm to the bench ground. The drive is given as available power at 2.4 GHz.

Results
-------

Every figure in the table is from one run of ``signoff run signoff/igloo_drive.toml`` in CI on these
sources, which ended in SIGNOFF OPEN because the six rows of the detector loop have no bench yet
(signoff/pending). The binding rows run on the drawn and extracted igd_core with the other three
cells from their schematics ("extracted core"). The rows ending in _sch run on renamed schematic
copies of every cell ("schematic"). The eta row runs on the lumped output network alone, and the
model rows come from the Python model against the extracted core at the same corner. Each figure is
the worst over every corner, supply and temperature that its row names, and for a row with two
limits the one nearer a limit. The table was printed by ``python3 -m igloo.report --datasheet``
from that run's values.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - From
   * - pout_hp
     - at least 14 dBm
     - 16.470 dBm
     - ss temp=85 vdd=1.35
     - extracted core
   * - pae_hp
     - at least 22 %
     - 30.214 %
     - ss temp=85 vdd=1.35
     - extracted core
   * - pout_lp
     - at least 8 dBm
     - 13.433 dBm
     - ff temp=85 vdd=1.35
     - extracted core
   * - pae_lp
     - at least 12 %
     - 24.861 %
     - ff temp=85 vdd=1.65
     - extracted core
   * - gain_hp
     - at least 14 dB
     - 15.341 dB
     - ff temp=85 vdd=1.35
     - extracted core
   * - gain_lp
     - at least 14 dB
     - 14.497 dB
     - ff temp=85 vdd=1.35
     - extracted core
   * - flat_hp
     - at most 3 dB
     - 2.832 dB
     - ss temp=-40 vdd=1.35
     - extracted core
   * - flat_lp
     - at most 3 dB
     - 2.779 dB
     - ff temp=-40 vdd=1.65
     - extracted core
   * - k_hp
     - at least 1
     - 10.270
     - ss temp=-40 vdd=1.65
     - extracted core
   * - k_lp
     - at least 1
     - 10.527
     - ss temp=-40 vdd=1.65
     - extracted core
   * - delta_hp
     - at most 1
     - 0.761
     - ff temp=-40 vdd=1.35
     - extracted core
   * - delta_lp
     - at most 1
     - 0.761
     - ff temp=-40 vdd=1.35
     - extracted core
   * - k_hp_sch
     - at least 1
     - 10.145
     - ss temp=-40 vdd=1.65
     - schematic
   * - k_lp_sch
     - at least 1
     - 10.393
     - ss temp=-40 vdd=1.65
     - schematic
   * - delta_hp_sch
     - at most 1
     - 0.761
     - ff temp=-40 vdd=1.35
     - schematic
   * - delta_lp_sch
     - at most 1
     - 0.761
     - ff temp=-40 vdd=1.35
     - schematic
   * - vpeak_1v8
     - at most 1.95 V
     - 1.837 V
     - ff temp=-40 vdd=1.65
     - extracted core
   * - vpeak_5v0
     - at most 5 V
     - 3.206 V
     - ff temp=-40 vdd=1.65
     - extracted core
   * - pq_lp
     - at most 40 mW
     - 32.908 mW
     - tt temp=85 vdd=1.65
     - extracted core
   * - pq_lp_mismatch
     - at most 40 mW, each of 30 samples
     - 31.268 mW
     - tt sample 8
     - extracted core
   * - iq_spread
     - none, stretch, sigma/mean of 30 samples
     - 0.02963
     - tt, sigma/mean of 30 samples
     - extracted core
   * - imbalance
     - none, stretch, 3sigma of 30 samples
     - -3.467 % and 3.592 %
     - tt, 3sigma of 30 samples
     - extracted core
   * - quiet
     - at most -54 dBV
     - -92.678 dBV
     - ss
     - extracted core
   * - function_tt
     - at least 14 dBm
     - 18.150 dBm
     - tt
     - extracted core
   * - function
     - at least 14 dBm
     - 17.171 dBm
     - ss
     - extracted core
   * - startup
     - at most 0.1 dB
     - 0.0001203 dB
     - ss
     - extracted core
   * - eta
     - at most 0.2 dB
     - 0.02633 dB
     - ff
     - lumped netlist
   * - model_hp
     - at most 0.5 dB
     - 0.139 dB
     - ss
     - model
   * - model_lp
     - at most 0.5 dB
     - 0.282 dB
     - ss
     - model
   * - op1db_hp
     - at least 12 dBm, stretch
     - 16.981 dBm
     - ss
     - model
   * - imd3_hp
     - at most -25 dBc, stretch
     - -23.070 dBc
     - ss
     - model
   * - logic_bench
     - at most 0
     - not run
     - 
     - extracted core
   * - logic_reset
     - at most 0
     - not run
     - 
     - extracted core
   * - logic_setup
     - at least 0 ns
     - not run
     - 
     - extracted core
   * - logic_hold
     - at least 0 ns
     - not run
     - 
     - extracted core
   * - logic_route
     - at most 0
     - not run
     - 
     - extracted core
   * - loop_function
     - at most 0
     - not run
     - 
     - extracted core
   * - spur_hp
     - at most -40 dBc
     - -68.041 dBc
     - ss temp=85 vdd=1.35
     - extracted core
   * - spur_lp
     - at most -40 dBc
     - -47.213 dBc
     - ss temp=-40 vdd=1.35
     - extracted core
   * - spur_cm_hp
     - at most -40 dBV
     - -50.887 dBV
     - ss temp=85 vdd=1.35
     - extracted core
   * - spur_cm_lp
     - at most -40 dBV
     - -46.510 dBV
     - ss temp=85 vdd=1.65
     - extracted core
   * - spur_function
     - at most -40 dBc
     - -78.656 dBc
     - tt
     - extracted core
   * - zcm_hp
     - at most 6.5 ohm
     - 5.225 ohm
     - ff
     - extracted core
   * - zcm_lp
     - at most 6.5 ohm
     - 5.228 ohm
     - ff
     - extracted core
   * - main_supply
     - from -10 to 10 %
     - 6.184 %
     - tt
     - extracted core
   * - driver_supply
     - from -10 to 10 %
     - 1.882 %
     - tt
     - extracted core
   * - main_supply_corners
     - from -10 to 10 %, stretch
     - 9.580 %
     - ss
     - extracted core
   * - driver_supply_corners
     - from -10 to 10 %, stretch
     - 4.640 %
     - ss
     - extracted core
   * - bias_startup
     - at most 45 ns
     - 41.054 ns
     - ss temp=-40
     - extracted core
   * - bias_loop_main
     - at least 45 deg
     - 92.322 deg
     - ss temp=-40 vdd=1.65
     - extracted core
   * - bias_loop_driver
     - at least 45 deg
     - 81.184 deg
     - ss temp=-40 vdd=1.65
     - extracted core
   * - ioff
     - at most 5 uA
     - 0.993 uA
     - tt temp=27 vdd=1.65
     - extracted core
   * - ioff_corners
     - none, stretch
     - 0.909 uA and 0.965 uA and 1.020 uA and 1.079 uA and 0.753 uA and 0.810 uA and 0.832 uA and 0.878 uA and 1.099 uA and 1.154 uA and 1.323 uA and 1.450 uA
     - tt temp=-40 vdd=1.35, tt temp=-40 vdd=1.65, tt temp=85 vdd=1.35, tt temp=85 vdd=1.65, ss temp=-40 vdd=1.35, ss temp=-40 vdd=1.65, ss temp=85 vdd=1.35, ss temp=85 vdd=1.65, ff temp=-40 vdd=1.35, ff temp=-40 vdd=1.65, ff temp=85 vdd=1.35, ff temp=85 vdd=1.65
     - extracted core
   * - vgd_driver
     - at most 1.85 V
     - 1.709 V
     - ff temp=85 vdd=1.65
     - extracted core
   * - s11_hp
     - at most -10 dB
     - -10.982 dB
     - ss temp=85 vdd=1.65
     - extracted core
   * - s11_lp
     - at most -10 dB
     - -11.017 dB
     - ss temp=85 vdd=1.65
     - extracted core
   * - k_hp_ground
     - at least 1
     - 4.749
     - ss lgnd=0.3n temp=-40 vdd=1.65
     - extracted core
   * - k_lp_ground
     - at least 1
     - 4.925
     - ss lgnd=0.3n temp=-40 vdd=1.65
     - extracted core
   * - delta_hp_ground
     - at most 1
     - 0.761
     - ff lgnd=0.3n temp=-40 vdd=1.35
     - extracted core
   * - delta_lp_ground
     - at most 1
     - 0.761
     - ff lgnd=0.3n temp=-40 vdd=1.35
     - extracted core

The rows marked stretch gate nothing. pq_lp_mismatch, iq_spread and imbalance come from 30
fixed-seed mismatch samples of the quiescent bench at tt, 1.5 V, 27 C. The spur rows hold the
largest line of rf_out, or of a common-mode sum of any stage, that is no harmonic of the drive, so
they would show an oscillation. zcm is the common-mode impedance of a cascode drain at 4.8 GHz,
which the centre-tap trap holds low. main_supply and driver_supply are each pair's idle change from
1.35 to 1.65 V, bias_loop_main and bias_loop_driver the phase margins of the two replica loops, and
bias_startup the settling of both replica gates from the enable edge.

At the typical point (tt, 1.5 V, 27 C) the same run gives a quiescent power of 28.97 mW in
low-power mode (19.31 mA, of which the main pair draws 12.89 mA and the driver 5.53 mA), and the
model bench's transistor runs give 18.16 dBm at 33.4 % PAE in high-power mode and
17.67 dBm at 33.4 % in low-power mode at 3 dBm. One run of ``make`` at the same point gives
the rest.

.. list-table::
   :header-rows: 1

   * - Figure at tt, 1.5 V, 27 C
     - High-power mode
     - Low-power mode
   * - small-signal gain at 2.4 GHz
     - 18.87 dB
     - 18.07 dB
   * - S21 spread, 2.2 to 2.7 GHz
     - 2.08 dB
     - 2.23 dB
   * - worst S11, 2.4 to 2.5 GHz
     - -11.77 dB
     - -11.76 dB
   * - output and PAE at 3 dBm (high) or -5 dBm (low) of drive
     - 18.16 dBm, 33.4 %
     - 16.15 dBm, 32.2 %
   * - least Rollett K, 0.1 to 10 GHz, at 0.1 and 0.3 nH of ground
     - 24.5 and 7.85
     - 25.8 and 7.86

Behavioural model
-----------------

igloo/model.py is a command bench of the same configuration. At each corner it runs the whole
amplifier on the renamed schematic copies at -20, -10, -4, 0 and +6 dBm of drive in each mode, so
that 3 dBm is never a fitted point, and reads the fundamental power into T3's primary, its phase
against the source and the mean supply current. The schematic copies carry the drawn core's wire
loads (spice/igd_core_wires.spice). The model fits four forms to those five points.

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
primary driven from its conjugate match, and shows that the centre-tap trap and feed do not move it
(the same network with its centre tap grounded differs by less than 1e-14 dB). A T3 whose
winding resistance is wrong, as in the planted fault, therefore shows both in the eta row and as
disagreement between the model and the transistors.

The model then predicts the output at 3 dBm and the bench simulates the configured netlist, with the
extracted core, at 3 dBm in each mode. The table gives the agreement per corner from the same run.
The model reads low at every point. The remainder is the layout's junction areas and the wiring
that the rounded wire-load estimate leaves out.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Model at 3 dBm
     - Extracted core at 3 dBm
     - Difference
     - Model PAE
     - Extracted PAE
     - Fit rms, AM-AM and AM-PM
   * - tt, high-power
     - 18.02 dBm
     - 18.16 dBm
     - 0.13 dB
     - 33.8 %
     - 33.4 %
     - 0.058 dB, 4.8 deg
   * - tt, low-power
     - 17.54 dBm
     - 17.67 dBm
     - 0.13 dB
     - 33.4 %
     - 33.4 %
     - 0.041 dB, 5.1 deg
   * - ss, high-power
     - 17.03 dBm
     - 17.17 dBm
     - 0.14 dB
     - 35.3 %
     - 35.5 %
     - 0.019 dB, 1.5 deg
   * - ss, low-power
     - 16.22 dBm
     - 16.50 dBm
     - 0.28 dB
     - 34.0 %
     - 34.7 %
     - 0.023 dB, 2.1 deg
   * - ff, high-power
     - 19.33 dBm
     - 19.46 dBm
     - 0.13 dB
     - 36.2 %
     - 35.3 %
     - 0.027 dB, 3.0 deg
   * - ff, low-power
     - 19.02 dBm
     - 19.13 dBm
     - 0.12 dB
     - 36.2 %
     - 35.9 %
     - 0.030 dB, 3.1 deg

From the fitted curves the model derives the records that are too long for CI: the output 1 dB
compression point against the small-signal gain, the PAE at output back-off from the 3 dBm point,
and two-tone IMD3 with two tones 10 MHz apart whose combined output is 6 dB below the single-tone
output at 3 dBm. The model has no memory, so its IMD3 does not depend on the tone spacing.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Output 1 dB compression
     - IMD3 at 6 dB back-off
     - PAE at 3 dBm
     - PAE, 3 dB back-off
     - PAE, 6 dB back-off
     - PAE, 9 dB back-off
   * - tt, high-power
     - 17.92 dBm
     - -27.5 dBc
     - 33.8 %
     - 28.9 %
     - 21.8 %
     - 14.7 %
   * - tt, low-power
     - 17.48 dBm
     - -26.4 dBc
     - 33.4 %
     - 27.4 %
     - 20.0 %
     - 13.3 %
   * - ss, high-power
     - 16.98 dBm
     - -23.1 dBc
     - 35.3 %
     - 31.1 %
     - 23.3 %
     - 15.3 %
   * - ss, low-power
     - 16.19 dBm
     - -21.7 dBc
     - 34.0 %
     - 26.7 %
     - 18.7 %
     - 12.2 %
   * - ff, high-power
     - 18.73 dBm
     - -29.5 dBc
     - 36.2 %
     - 33.1 %
     - 26.1 %
     - 17.5 %
   * - ff, low-power
     - 18.63 dBm
     - -32.4 dBc
     - 36.2 %
     - 32.1 %
     - 24.8 %
     - 16.7 %

These records are the model's, fitted at each corner's own supply and temperature in the same run
of ``signoff run``. The stretch rows take op1db_hp and imd3_hp from the high-power lines. Low-power
mode stays below high-power mode in PAE at every back-off and corner, so the mode pin alone saves no
supply power yet.

Curves
------

.. figure:: figures/drive_curves.png

   Output power, gain and PAE against available drive, both modes, at tt (1.5 V, 27 C), ss (1.35 V,
   -40 C) and ff (1.65 V, -40 C). Lines are the model, circles the five simulated points of its
   sweep (schematic copies, taken through the efficiency form), and crosses the extracted core at
   3 dBm. From ``make curves``, which runs the model bench with ``signoff sim`` at the three corners.

.. figure:: figures/sparam_curves.png

   S21, S11 with S22, and Rollett K against frequency, both modes, on the extracted core at the
   same three points with 0.1 nH of ground, from the sparam bench in ``make curves``. The shaded
   bands are 2.2 to 2.7 GHz for S21 and 2.4 to 2.5 GHz for S11.

.. figure:: figures/igd_core_layout.png

   igd_core as drawn by layout/igd_core.tcl, 355,600 um2, plotted by ``make figures``.

Layout
------

igd_core holds the power stage, its cascodes, the main and auxiliary replicas with the main
replica's thick-oxide cascode, the auxiliary coupling MIMs and the supply decoupling with its
snubber. Each side's main and auxiliary units are split into two rows, point-symmetric about the
side's centre, with the replicas on the differential axis between the sides, and the layout is
mirrored about that axis. The replica cascode is nine units on the axis, each beside one of the
lowest cascode rows. ``signoff run signoff/igd_core.toml`` passes Magic's and KLayout's DRC and LVS
and simulates the extracted netlist (SIGNOFF PASS in the same CI run as the results). T1, T2, T3,
the input resistor and the pads are lumped models outside the drawn core. The routes of T3's trap
and feed carry an estimated 50 pH each, and no other route inductance is modelled.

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
       with dummy filling for reliability, section 2.1), which the eta row checks to within 0.03 dB.
   * - A 1.35 to 1.65 V supply in place of 1.2 V, and one supply for every stage
     - The specification's supply. The 60 GHz design raised the power stage to 1.4 V for its
       high-power mode. Here the mode pin alone switches the auxiliary bias.
   * - A thick-oxide (g5v0d10v5) common-gate cascode on the dual-mode pair, with its gate at vdd
     - With an inductive load the drains swing to about twice the supply, 3.3 V at 1.65 V, which a
       1.8 V device cannot hold. The cascode takes the swing (vpeak_5v0 3.2 V against 5 V), and the
       1.8 V main and auxiliary pairs stay under 1.95 V (vpeak_1v8).
   * - A main pair in class AB rather than class A, and a two-stage chain
     - A class A main pair at the 60 GHz design's 300 uA/um would draw over 0.5 A, against the
       specification's 40 mW of quiescent power. The driver and power stage alone give 15.3 dB or
       more of small-signal gain at 2.4 GHz.
   * - The main-to-auxiliary width ratio re-swept by load-pull: 2 x 900 um main and 2 x 540 um
       auxiliary (37.5 % of the stage), against 72 and 24 um (25 %) at 60 GHz
     - The thesis chose its ratio from gain and power at 60 GHz (its figure 4.4, gain peaking near
       30 %). Here the ratio and T3's primary were swept together at ss, 1.35 V, 85 C, each point
       drawn and extracted, with the low-power and quiescent rows as constraints (table below).
   * - A MIM trap at T3's centre tap with a damped feed from vdd
     - The cascode drains carry about 3 pF a side, and with T3's common-mode inductance they would
       resonate near the second harmonic. The trap series-resonates the centre tap at 4.8 GHz and
       holds the common-mode impedance of each drain under 6.5 ohm (zcm rows), so the drains keep
       their fundamental swing.

The load-pull (``make loadpull``, doc/load_pull.rst) ran at ss, 1.35 V, 85 C on the extracted core
of each point, with quiescent power at tt, 1.65 V, 85 C and the small-signal rows at tt, ss and ff.
It maximised the smaller relative margin over the pout_hp and pae_hp limits, subject to pae_lp of
at least 12.5 %, pout_lp of at least 8.5 dBm, pq_lp of at most 38.5 mW, gain_lp of at least 14 dB
and flatness of at most 3 dB. T1, T2 and the output MIM stayed as tuned for the chosen point.

.. list-table::
   :header-rows: 1

   * - T3 primary (nH)
     - Auxiliary (um)
     - pout_hp (dBm)
     - pae_hp (%)
     - pout_lp (dBm)
     - pae_lp (%)
     - flat_hp (dB)
     - flat_lp (dB)
     - Outcome
   * - 1.26
     - 480
     - 16.04
     - 31.30
     - 12.93
     - 23.54
     - 3.34
     - 3.64
     - flatness above 3 dB
   * - 1.26
     - 540
     - 16.11
     - 31.42
     - 13.03
     - 23.83
     - 3.09
     - 3.41
     - flatness above 3 dB
   * - 1.26
     - 600
     - 16.16
     - 31.49
     - 13.11
     - 24.04
     - 2.86
     - 3.19
     - flat_lp above 3 dB
   * - 1.36
     - 480
     - 15.97
     - 30.88
     - 13.02
     - 24.30
     - 2.77
     - 3.05
     - flat_lp above 3 dB
   * - 1.36
     - 540
     - 16.04
     - 30.95
     - 13.12
     - 24.57
     - 2.78
     - 2.82
     - chosen, margin 40.7 %
   * - 1.36
     - 600
     - 16.09
     - 30.98
     - 13.19
     - 24.75
     - 3.08
     - 2.62
     - flat_hp above 3 dB
   * - 1.46
     - 480
     - 15.85
     - 29.92
     - 12.99
     - 24.30
     - 2.74
     - 2.44
     - feasible, margin 36.0 %
   * - 1.46
     - 540
     - 15.92
     - 29.96
     - 13.08
     - 24.54
     - 3.09
     - 2.38
     - flat_hp above 3 dB
   * - 1.46
     - 600
     - 15.97
     - 29.97
     - 13.15
     - 24.71
     - 3.42
     - 2.68
     - flat_hp above 3 dB

Every point held pq_lp at 35.76 mW. The chosen point is the one the design holds. Lower primaries
and wider auxiliary pairs gave up to 0.54 % more high-power PAE and lost flatness with the
interstage as tuned, so at 2.4 GHz the ratio is set by the interstage's bandwidth as much as by the
stage's efficiency.


The load-pull table above is from its last run, before the package model, the input match and the
replica tracking, and ``make loadpull`` has not been run since. At the chosen point the design as it
now stands gives 16.47 dBm and 30.2 % at ss, 1.35 V, 85 C in the results above.

Known limits
------------

The limits below are known. Those that are rows stand on the project's pending list, signoff/pending,
which CI prints.

- At ss with low resistors and capacitors, a corner outside the specification's three, ``make
  crossed`` (doc/crossed_corners.rst) gives gain_hp = 13.17 dB and gain_lp = 12.27 dB at 1.35 V,
  85 C against the 14 dB that the specification holds at its own corners. The figure fell from
  13.83 dB when the input match's shunts were added, and no attempt has been made since.
- The schematic of every cell, with no wire loads, misses flatness and gain_lp, because T1, T2 and
  the output MIM are tuned on the extracted core (README, results table).
- The model gives imd3_hp = -23.07 dBc at ss against the stretch row's -25 dBc. More main-pair
  current meets it but takes binding quiescent margin, so the bias is kept (doc/failures.rst).
- Low-power mode saves no supply power at back-off. Runs on the extracted core found that no
  low-power lever saves more than a few percent against high power at the same output while the
  specification's transformer, gain and flatness rows hold, so the closed loop from an on-chip power
  detector to the mode pin is not built and stays on the pending list as later work.
- T1, T2, T3 and the pads are lumped models, the shield under the rf_in pad is an estimate, and the
  drawn core's extraction is capacitance only.
