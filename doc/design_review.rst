Design review
=============

The plan was reviewed before design by reviewers who had no part in it and who were given only the
requirements and the plan. Each finding below is a failing case that they worked through on paper,
without simulation, from the kit's model cards. The fix is what the design now carries. The last
column names the row or test that shows the case in every CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At ss, 1.35 V, -40 C in high-power mode at 3 dBm, the cascode threshold nears 0.95 V. A 4000 um
       cascode with 0.1 V left across the main pair then passes only 47 to 68 mA a side, and the output
       falls to 12.5 to 13.8 dBm.
     - blocks pout_hp, pae_hp, function
     - Cascode 2 x 8000 um, main plus auxiliary 2 x 900 um, load near 40 ohm, cascode drain capacitance
       kept under what T3 can absorb. The stack knee is measured at that corner (see the README).
     - pout_hp and function at ss
   * - DR-2
     - At ff, 1.65 V and 6 dBm, a driver drain that idles at vdd swings to 2.07 V, 2.14 V with the supply
       ring.
     - blocks vpeak_1v8
     - T2's centre tap is fed through a res_high_po drop with a MIM bypass, so the drains idle near 1.1 V.
     - vpeak_1v8 in the high- and low-power states
   * - DR-3
     - Disabled with 6 dBm present, the driver carries no current, its drain sits at vdd and its gate
       swings, so gate to drain exceeds 1.95 V for any swing above 0.3 V.
     - blocks vpeak_1v8
     - An nfet driven from en_b shorts the two driver gates while disabled.
     - vpeak_1v8 in the disabled state
   * - DR-4
     - At the cap corners cap_mim_m3_1 moves by 11 %, a MIM-tuned tank by up to 6 %, and a stagger-tuned
       pair that is 2 dB down at the band edges at tt falls 4 to 7 dB at one edge.
     - blocks flat_hp, flat_lp
     - Flat within 1 dB from 2.07 to 2.85 GHz at tt, loaded Q lowered by res_high_po shunts, least MIM in
       each tank.
     - flat_hp and flat_lp at ss and ff
   * - DR-5
     - At tt, 1.65 V, 85 C with no drive, replica drains near 0.5 V against amplifier drains near 0.75 to
       1.65 V let DIBL lift the low-power idle current to 24.4 mA (40.3 mW).
     - blocks pq_lp
     - Budget of 17.5 mA at 1.5 V and at most 22 mA at 1.65 V and 85 C. The driver drop narrows the
       driver's gap, mirror ratios are set at the worst point, and the quiescent bench prints each pair's
       current.
     - pq_lp at 1.65 V and 85 C, pq_lp_mismatch
   * - DR-6
     - The 1 nH bond wire and the decoupling ring near 0.5 GHz with a Q near 32, a short drive ramp kicks
       them by 60 to 90 mV, and the measurement windows fall inside the ringing.
     - degrades the vpeak_1v8 margin, misleads drive figures
     - A series-RC snubber on the decoupling for a Q near 1, a 20 ns drive ramp, and windows that open at
       least 30 ns after it.
     - peak bench over the whole transient, drive benches
   * - DR-7
     - Centre-tapped windings built from two halves of Q 12 each have a whole-winding Q of 12(1 + k_h), and
       T2's coupling can reach 0.93, so gain and flatness could pass on a better transformer than the
       specification's.
     - no bench could see it
     - Whole-winding k = 0.7 and Q = 12 define each transformer, and the halves are derived from them.
     - tests/test_transformers.py
   * - DR-8
     - With no drive, the two-port K and v(rf_out) see no common mode, and the neutralisation MIMs add
       common-mode feedback against an inductive centre tap.
     - no bench could see an oscillation
     - The quiet row reads the idle swing of rf_out and of the common-mode sum of every stage in both modes
       after the enable edge, and each centre tap reaches its bypass through a damping resistor.
     - quiet at every corner

A second reading of the plan added two cases.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-9
     - At ff, 1.65 V with 6 dBm already applied, the amplifier is enabled. The gate short opens while
       vb_drv is still low and the driver drains still sit at vdd, so the gate swing adds to a full-supply
       drain and the gate-drain voltage passes 1.95 V. The peak bench saw only steady states.
     - blocks vpeak_1v8
     - The gate short closes at once on disable and opens only after a delay longer than the bias and
       drain settling. The peak bench now runs one transient through the disabled state, the enable edge,
       both modes, both mode edges and the disable edge, all at 6 dBm.
     - vpeak_1v8
   * - DR-10
     - Driven in high-power mode the stage draws several times its idle current, so loops through the
       centre taps, the supply and the cascode gate have more gain than the idle checks see. An oscillation
       at half the drive frequency, or a supply mode near 0.5 GHz, fits a whole number of periods into the
       power and settling windows and leaves every figure unchanged.
     - an oscillation could pass every row
     - The drive and function benches print the largest spectral line of rf_out, and of the common-mode
       sums that quiet reads, that is no harmonic of the drive.
     - spur_hp, spur_lp, spur_cm_hp, spur_cm_lp, spur_function

The first cut was then simulated at the extreme corners, and the revision that follows from those runs
was read by one reviewer who had no part in it, working by calculation from the specification, the
plan, this record and the first-cut netlists. DR-11 and DR-12 come from the runs, DR-13 to DR-15
from the reading, and DR-16 from a trial of Magic's extraction on a small drawn device.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-11
     - At ss, 1.35 V, 85 C in high-power mode the power stage saturates near 13.0 dBm. The cascode
       drains carry 0.27 V of second-harmonic common mode, because the drain capacitance resonates
       with the common-mode inductance of T3's primary halves at 1.87 f0 whatever T3's inductance. The
       main pair is held in triode and the driver caps the main-gate swing.
     - blocks pout_hp, pae_hp, function
     - A MIM trap from T3's centre tap to ground, fed from vdd through a damped 0.75 nH winding, and the
       main pair widened to 2 x 900 um at the same idle current. doc/failures.rst records what each
       part was worth.
     - pout_hp, pae_hp and function at ss, zcm_hp and zcm_lp at every corner, quiet and the spur rows
   * - DR-12
     - At ff, 1.65 V, -40 C and 6 dBm, T1 swings the driver gates by 1.2 V a side, the driver switches
       and its drains run from 0.08 to 2.54 V.
     - blocks vpeak_1v8
     - T1's step-up lowered and the driver widened, so that the driver stays a controlled source and
       the power stage alone compresses.
     - vpeak_1v8
   * - DR-13
     - At the same point, a driver that stays a current source still reaches 2.0 to 2.08 V from gate to
       drain, a pair that the first budgets never named.
     - blocks vpeak_1v8
     - The driver is budgeted on its drain maximum less its gate minimum, at most 1.85 V in every state
       of the peak bench.
     - vpeak_1v8, and the peak bench's vgd_driver and vgs_driver figures
   * - DR-14
     - A common-mode short at 2 f0 at the driver drains needs about 1.4 pF at the tap with no resistor
       in its path, which removes the damping that DR-8 needs.
     - would trade a stability fault for a waveform
     - No second-harmonic short at the driver drains. The damping resistor stays.
     - quiet and the spur rows, and the cmz bench's driver-drain figures
   * - DR-15
     - At ss, 1.35 V, 85 C in low-power mode the output is current-limited, so a load chosen for high
       power alone (about 34 ohm) drops pae_lp to 10.9 %.
     - blocks pae_lp, squeezes pq_lp
     - The load-pull maximises high-power output and PAE subject to pae_lp and pout_lp at the same
       point and pq_lp at tt, 1.65 V, 85 C.
     - pae_lp, pout_lp, pq_lp, pq_lp_mismatch, and the table of ``make loadpull`` in doc/load_pull.rst
   * - DR-16
     - Magic extracts one transistor a finger, so the drawn core becomes about 3,600 transistors and a
       drive transient runs for tens of minutes.
     - blocks CI within 30 minutes
     - The fingers of each device are merged back into one device in the extracted netlist that
       signoff simulates, keeping every wiring capacitor.
     - CI time, sparam at tt on both netlists

After sign-off the design was simulated at single points on the extracted core with the benches
changed to show what surrounds the IP, and the revision that follows from those points was read by
one reviewer who had no part in it, working by calculation from the kit's model cards and the
recorded figures. The points themselves are in the first table, the reviewer's cases in the second.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Point
     - Fix
     - Covered by
   * - At tt, S11 is -1.44 dB at 2.4 GHz, so most of the available drive is reflected and K's numerator
       is small.
     - A 133 ohm res_high_po across T1's primary and a 1.26 kohm gate shunt absorb that drive, with T1
       and the interstage shunt retuned.
     - s11_hp, s11_lp
   * - Chip ground reaches the bench through a few tens of picohenries, and at 300 pH K falls to 0.5
       because T1's primary and the rf_in pad return to chip ground, which T3's secondary current
       also uses.
     - Every bench reaches the IP through benches/package.spice with its own ground inductance. T1's
       primary returns through the pin rf_in_ret, and the rf_in pad sits over a shield tied to it.
     - k_hp, k_lp, delta_hp, delta_lp at 0.1 nH, and the _ground rows at 0.3 nH
   * - 50 pH in series with T3's centre-tap trap raises zcm to 7.05 ohm at ff.
     - The trap and feed carry 50 pH of route each, and the trap is four 28.5 um MIMs.
     - zcm_hp, zcm_lp
   * - With en low the reference diode branch draws about 80 uA, and no disabled current is printed.
     - See DR-21.
     - ioff, ioff_corners
   * - A supply rising in 10 ns with en high and 6 dBm present takes the driver's drain to gate to
       2.16 V, because the gate short opens on en alone.
     - The short opens on bias_ready, a comparator on vb_drv in igd_bias, and en falling closes it at
       once. The peak bench starts with that power-up.
     - vpeak_1v8, vgd_driver
   * - Low-power mode is 1.3 to 2.7 points of PAE below high-power mode at 6 dB back-off, so switching
       modes saves no power.
     - See DR-19.
     - signoff/pending (power_detector_loop)
   * - mode_up and mode_down time rf_out against its amplitude 68 ns after a rise and 18 ns after a
       fall, before it has settled, and the datasheet called that the new amplitude.
     - The datasheet and both rows say so.
     - mode_up, mode_down

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-17
     - At ff, 1.65 V, -40 C and 6 dBm, a lossless input match raises the driver's gate swing 1.6 to
       1.8 times, to a peak near 2 V with its trough below -0.5 V.
     - blocks vpeak_1v8
     - The match returns no gain. The reflected drive is absorbed across T1's primary and at the gates,
       and the peak bench prints the gate swing, which fell from 0.724 to 0.691 V at that point.
     - s11_hp, s11_lp, vpeak_1v8, and the peak bench's vgate_driver_v
   * - DR-18
     - A diode replica's drain sits at its own gate, so a plain replica cascode cannot follow the main
       drains (0.53 to 0.77 V over supply) or the driver drains (near 1.2 V), and the idle current
       rises with vdd.
     - blocks the idle-current budget, squeezes pq_lp
     - Each replica has a thick-oxide cascode, the mirror feeds the top of each stack, and a resistor
       divider holds the replica gate 0.2 V below that top. The divider closes a loop, whose phase
       margin and start-up are rows.
     - main_supply, driver_supply, bias_loop_main, bias_loop_driver, bias_startup
   * - DR-19
     - At tt and 12.1 dBm out, a low-power mode that sheds idle current to save 15 % of supply power
       loses about 7 dB of gain against 0.84 dB of gain_lp margin.
     - blocks the low-power budget, so the detector loop would save no power
     - A low-power mode with a higher load on the main pair is studied first, and the loop is built
       only on one that saves power. ``make lpstudy`` (doc/lp_study.rst) found that the best option
       saves 10.1 % at tt and misses flat_lp at ff, so the loop is not built and its rows left the
       locked limits.
     - signoff/pending (power_detector_loop)
   * - DR-20
     - At 32 MHz the loop moves the mode 5.6 to 6.6 clock periods after a drive step, against a budget
       of 4.
     - blocks the loop row as first written
     - Budgets counted from the step, with the comparator's latch as the first synchroniser stage.
       Not built, because the loop is not built (DR-19).
     - signoff/pending (power_detector_loop)
   * - DR-21
     - With en low and the bench forcing 20 uA into iref, a series switch on the diode lets iref rise
       past 3 V, while a shunt to vss from a reference fed from vdd puts 20 uA into the supply current.
     - blocks vpeak_1v8 or the disabled-current bound
     - The benches feed iref from a source of their own. While disabled, a switch opens M2's drain and
       iref stays on its diode M1 at 0.72 to 0.80 V, so no node rises. The mirror gate is held a
       subthreshold gate voltage below vdd by a 1 uA sink, which keeps the start-up within its row
       (doc/failures.rst records why iref is not shunted to vss as first planned).
     - ioff, ioff_corners, vpeak_1v8, bias_startup
   * - DR-22
     - A square-law detector against a resistor-ladder threshold moves by -1.65 dB from 27 to -40 C
       through mobility alone.
     - blocks the threshold budget of the loop
     - A peak detector with a matched reference device as the starting point. Not built, because the
       loop is not built (DR-19).
     - signoff/pending (power_detector_loop)
