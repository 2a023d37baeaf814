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

::

   rf_in - pad - T1 -+- driver pair -- T2 --+- main pair (AB) ---+- cascode pair -- T3 - pad - rf_out
                ct_drv   nfet_01v8  ct_main +- aux pair (C) -----+   g5v0d10v5       |
                drain feed: vdd - drop - T2 primary centre tap          T3 centre tap: trap to vss,
   iref - igd_bias - ib_drv, ib_main, ib_aux - replica diodes           damped feed from vdd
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
     - 50 ohm single-ended, through a 0.2 pF pad and T1
   * - rf_out
     - output
     - 50 ohm single-ended, T3's secondary with a 0.2 pF pad
   * - en
     - input
     - CMOS level, high enables
   * - mode
     - input
     - CMOS level, high selects high-power mode
   * - iref
     - input
     - 20 uA reference current, sunk by a diode-connected nfet
   * - vdd
     - supply
     - 1.35 to 1.65 V
   * - vss
     - ground
     -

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

Both pins are static. The cascode gates stay at vdd in every state.

Operating conditions
--------------------

Every figure below holds over a supply of 1.35 to 1.65 V and a temperature of -40 to 85 C at the
three process corners of the specification: tt (1.5 V, 27 C), ss with high resistors and
capacitors (1.35 V, -40 C) and ff with low resistors and capacitors (1.65 V, -40 C). Each binding
row is swept at each corner over 1.35 and 1.65 V and over -40 and 85 C. The benches drive rf_in from
a 50 ohm source whose amplitude ramps in over 20 ns, load rf_out with 50 ohm, feed vdd through 1 nH
and 0.1 ohm of bond wire, and feed iref from a 20 uA source with 10 Mohm in parallel. The drive is
given as available power at 2.4 GHz.

Results
-------

Every figure in the table is from one run of ``signoff run signoff/igloo_drive.toml`` on these
sources, which ended in SIGNOFF PASS. The binding rows run on the drawn and extracted igd_core with
the other three cells from their schematics ("extracted core"). The rows ending in _sch run on
renamed schematic copies of every cell ("schematic"). The eta row runs on the lumped output network
alone, and the model rows come from the Python model against the extracted core at the same corner.
Each figure is the worst over every corner, supply and temperature that its row names. The table was
printed by ``python3 -m igloo.report --datasheet`` from that run's values.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - From
   * - pout_hp
     - at least 14 dBm
     - 16.037 dBm
     - ss temp=85 vdd=1.35
     - extracted core
   * - pae_hp
     - at least 22 %
     - 30.955 %
     - ss temp=85 vdd=1.35
     - extracted core
   * - pout_lp
     - at least 8 dBm
     - 13.119 dBm
     - ss temp=85 vdd=1.35
     - extracted core
   * - pae_lp
     - at least 12 %
     - 24.569 %
     - ss temp=85 vdd=1.35
     - extracted core
   * - gain_hp
     - at least 14 dB
     - 15.697 dB
     - tt temp=85 vdd=1.35
     - extracted core
   * - gain_lp
     - at least 14 dB
     - 14.837 dB
     - ff temp=85 vdd=1.35
     - extracted core
   * - flat_hp
     - at most 3 dB
     - 2.783 dB
     - ss temp=-40 vdd=1.65
     - extracted core
   * - flat_lp
     - at most 3 dB
     - 2.819 dB
     - ff temp=-40 vdd=1.65
     - extracted core
   * - k_hp
     - at least 1
     - 11.483
     - ff temp=-40 vdd=1.65
     - extracted core
   * - k_lp
     - at least 1
     - 10.604
     - ff temp=-40 vdd=1.65
     - extracted core
   * - delta_hp
     - at most 1
     - 0.968
     - ss temp=-40 vdd=1.65
     - extracted core
   * - delta_lp
     - at most 1
     - 0.968
     - ss temp=-40 vdd=1.65
     - extracted core
   * - k_hp_sch
     - at least 1
     - 11.186
     - ff temp=-40 vdd=1.65
     - schematic
   * - k_lp_sch
     - at least 1
     - 10.304
     - ff temp=-40 vdd=1.65
     - schematic
   * - delta_hp_sch
     - at most 1
     - 0.968
     - ss temp=-40 vdd=1.65
     - schematic
   * - delta_lp_sch
     - at most 1
     - 0.968
     - ss temp=-40 vdd=1.65
     - schematic
   * - vpeak_1v8
     - at most 1.95 V
     - 1.809 V
     - ff temp=-40 vdd=1.65
     - extracted core
   * - vpeak_5v0
     - at most 5 V
     - 3.295 V
     - ff temp=-40 vdd=1.65
     - extracted core
   * - pq_lp
     - at most 40 mW
     - 35.762 mW
     - tt temp=85 vdd=1.65
     - extracted core
   * - pq_lp_mismatch
     - at most 40 mW, each of 30 samples
     - 29.488 mW
     - tt sample 3
     - extracted core
   * - iq_spread
     - none, stretch, sigma/mean of 30 samples
     - 0.02621
     - tt, sigma/mean of 30 samples
     - extracted core
   * - imbalance
     - none, stretch, 3sigma of 30 samples
     - -2.968 % and 3.038 %
     - tt, 3sigma of 30 samples
     - extracted core
   * - quiet
     - at most -54 dBV
     - -86.389 dBV
     - ff
     - extracted core
   * - function_tt
     - at least 14 dBm
     - 18.110 dBm
     - tt
     - extracted core
   * - function
     - at least 14 dBm
     - 16.912 dBm
     - ss
     - extracted core
   * - startup
     - at most 0.1 dB
     - 0.0002112 dB
     - tt
     - extracted core
   * - eta
     - at most 0.2 dB
     - 0.02633 dB
     - ff
     - lumped netlist
   * - model_hp
     - at most 0.5 dB
     - 0.166 dB
     - ss
     - model
   * - model_lp
     - at most 0.5 dB
     - 0.283 dB
     - ss
     - model
   * - op1db_hp
     - at least 12 dBm, stretch
     - 16.585 dBm
     - ss
     - model
   * - imd3_hp
     - at most -25 dBc, stretch
     - -24.779 dBc
     - ss
     - model
   * - spur_hp
     - at most -40 dBc
     - -73.347 dBc
     - ss temp=-40 vdd=1.35
     - extracted core
   * - spur_lp
     - at most -40 dBc
     - -46.639 dBc
     - ss temp=85 vdd=1.35
     - extracted core
   * - spur_cm_hp
     - at most -40 dBV
     - -51.824 dBV
     - ss temp=85 vdd=1.65
     - extracted core
   * - spur_cm_lp
     - at most -40 dBV
     - -45.341 dBV
     - ss temp=85 vdd=1.65
     - extracted core
   * - spur_function
     - at most -40 dBc
     - -94.369 dBc
     - tt
     - extracted core
   * - zcm_hp
     - at most 6.5 ohm
     - 5.533 ohm
     - ff
     - extracted core
   * - zcm_lp
     - at most 6.5 ohm
     - 5.539 ohm
     - ff
     - extracted core

The rows marked stretch gate nothing. pq_lp_mismatch, iq_spread and imbalance come from 30
fixed-seed mismatch samples of the quiescent bench at tt, 1.5 V, 27 C. The spur rows hold the
largest line of rf_out, or of a common-mode sum of any stage, that is no harmonic of the drive, so
they would show an oscillation. zcm is the common-mode impedance of a cascode drain at 4.8 GHz,
which the centre-tap trap holds low.

At the typical point (tt, 1.5 V, 27 C) the same run gives a quiescent power of 28.08 mW in
low-power mode (18.72 mA, of which the main pair draws 12.58 mA and the driver 5.40 mA), and the
model bench's transistor runs give 18.11 dBm at 35.4 % PAE in high-power mode and 17.70 dBm at
34.8 % in low-power mode at 3 dBm. One run of ``make`` at the same point gives the rest.

.. list-table::
   :header-rows: 1

   * - Figure at tt, 1.5 V, 27 C
     - High-power mode
     - Low-power mode
   * - small-signal gain at 2.4 GHz
     - 19.10 dB
     - 18.29 dB
   * - S21 spread, 2.2 to 2.7 GHz
     - 2.07 dB
     - 2.33 dB
   * - output and PAE at 3 dBm (high) or -5 dBm (low) of drive
     - 18.11 dBm, 35.4 %
     - 16.07 dBm, 33.8 %
   * - least Rollett K, 0.1 to 10 GHz
     - 262
     - 255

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
     - 18.01 dBm
     - 18.11 dBm
     - 0.10 dB
     - 35.7 %
     - 35.4 %
     - 0.012 dB, 3.7 deg
   * - tt, low-power
     - 17.56 dBm
     - 17.70 dBm
     - 0.14 dB
     - 34.9 %
     - 34.8 %
     - 0.011 dB, 4.1 deg
   * - ss, high-power
     - 16.74 dBm
     - 16.90 dBm
     - 0.17 dB
     - 36.1 %
     - 36.3 %
     - 0.004 dB, 1.4 deg
   * - ss, low-power
     - 15.94 dBm
     - 16.22 dBm
     - 0.28 dB
     - 33.5 %
     - 34.4 %
     - 0.011 dB, 2.1 deg
   * - ff, high-power
     - 19.46 dBm
     - 19.55 dBm
     - 0.09 dB
     - 37.2 %
     - 36.7 %
     - 0.020 dB, 1.9 deg
   * - ff, low-power
     - 19.20 dBm
     - 19.33 dBm
     - 0.13 dB
     - 37.1 %
     - 36.8 %
     - 0.023 dB, 2.2 deg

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
     - 17.83 dBm
     - -29.5 dBc
     - 35.7 %
     - 29.9 %
     - 22.2 %
     - 14.8 %
   * - tt, low-power
     - 17.47 dBm
     - -27.3 dBc
     - 34.9 %
     - 28.3 %
     - 20.5 %
     - 13.6 %
   * - ss, high-power
     - 16.59 dBm
     - -24.8 dBc
     - 36.1 %
     - 29.2 %
     - 20.9 %
     - 13.9 %
   * - ss, low-power
     - 15.90 dBm
     - -23.3 dBc
     - 33.5 %
     - 26.0 %
     - 18.2 %
     - 12.0 %
   * - ff, high-power
     - 18.91 dBm
     - -30.1 dBc
     - 37.2 %
     - 35.7 %
     - 28.3 %
     - 18.1 %
   * - ff, low-power
     - 18.55 dBm
     - -32.6 dBc
     - 37.1 %
     - 34.4 %
     - 26.9 %
     - 17.5 %

These records are the model's, fitted at each corner's own supply and temperature in the same run
of ``signoff run``. The stretch rows take op1db_hp and imd3_hp from the high-power lines.

Curves
------

.. figure:: figures/drive_curves.png

   Output power, gain and PAE against available drive, both modes, at tt (1.5 V, 27 C), ss (1.35 V,
   -40 C) and ff (1.65 V, -40 C). Lines are the model, circles the five simulated points of its
   sweep (schematic copies, taken through the efficiency form), and crosses the extracted core at
   3 dBm. From ``make curves``, which runs the model bench with ``signoff sim`` at the three corners.

.. figure:: figures/sparam_curves.png

   S21 and Rollett K against frequency, both modes, on the extracted core at the same three points,
   from the sparam bench in ``make curves``. The shaded band is 2.2 to 2.7 GHz.

.. figure:: figures/igd_core_layout.png

   igd_core as drawn by layout/igd_core.tcl, 355,600 um2, plotted by ``make figures``.

Layout
------

igd_core holds the power stage, its cascodes, its bias replicas, the auxiliary coupling MIMs and
the supply decoupling with its snubber. Each side's main and auxiliary units are split into two rows,
point-symmetric about the side's centre, with the replicas on the differential axis between the
sides, and the layout is mirrored about that axis. ``signoff run signoff/igd_core.toml`` passes
Magic's and KLayout's DRC and LVS and simulates the extracted netlist (SIGNOFF PASS in the same
``make test`` run as the results). T1, T2, T3 and the pads are lumped models outside the drawn
core, so their layout, and the inductance of every route, are not part of any figure here.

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
       1.8 V device cannot hold. The cascode takes the swing (vpeak_5v0 3.3 V against 5 V), and the
       1.8 V main and auxiliary pairs stay under 1.95 V (vpeak_1v8).
   * - A main pair in class AB rather than class A, and a two-stage chain
     - A class A main pair at the 60 GHz design's 300 uA/um would draw over 0.5 A, against the
       specification's 40 mW of quiescent power. The driver and power stage alone give 14.8 dB or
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

Known limits
------------

The limits below are known. Those that are rows stand on the project's pending list, signoff/pending,
which CI prints.

- At corners outside the specification's three, ``make crossed`` (doc/crossed_corners.rst) misses
  gain_lp (13.83 dB at ss, 1.35 V, 85 C) and flat_lp (3.05 dB at ss, 1.65 V, -40 C) with low
  resistors and capacitors, and pq_lp (40.05 mW at ff, 1.65 V, 85 C), which the specification bounds
  at tt alone. Three recorded attempts (doc/failures.rst) showed that the bias cannot hold both the
  slow low-supply gain and the fast high-supply idle power, because the main and driver drains follow
  vdd while their replicas' drains do not.
- The schematic of every cell, with no wire loads, misses flatness and gain_lp, because T1, T2 and
  the output MIM are tuned on the extracted core (README, results table).
- The model gives imd3_hp = -24.78 dBc at ss against the stretch row's -25 dBc. More main-pair
  current meets it but takes binding quiescent margin, so the bias is kept (doc/failures.rst).
- The closed loop from an on-chip power detector to the mode pin is later work.
- T1, T2, T3 and the pads are lumped models, and the drawn core's extraction is capacitance only.
