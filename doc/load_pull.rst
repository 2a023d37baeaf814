Load-pull of the output load and the width ratio
================================================

This page is written by ``make loadpull`` (``igloo/load_pull.py``) and is not edited by hand.
Each point is a copy of the project with T3's primary inductance and the auxiliary pair's width
changed in the schematic and in the layout script, its main pair kept at 2 x 900 um. Each copy drew
and extracted igd_core and ran ``signoff sim`` on drive_hp and drive_lp at ss, 1.35 V, 85 C and on
quiescent at tt, 1.65 V, 85 C, and sparam at tt, ss and ff over the supply and temperature points of
its rows, so every figure here comes from the extracted core with the other leaves from their
schematics. The small-signal columns give the worst of those twelve points. A point is feasible
where pae_lp is at least 12.5 %, pout_lp at least 8.5 dBm, pq_lp at most 38.5 mW, gain_lp at least
14 dB and flat_hp and flat_lp at most 3 dB. T1, T2 and the output tuning MIM stay as the project holds them, tuned for the
chosen point, so the small-signal bounds judge each other point with an interstage that was not tuned
for it. The choice is the feasible point whose smaller relative margin over the pout_hp limit (14 dBm,
in milliwatts) and the pae_hp limit (22 %) is largest.

The choice is a T3 primary of 1.36 nH with 540 um of auxiliary width a side.
The schematic holds 1.36 nH and 540 um.

.. list-table::
   :header-rows: 1

   * - T3 primary (nH)
     - Auxiliary (um)
     - pout_hp (dBm)
     - pae_hp (%)
     - pout_lp (dBm)
     - pae_lp (%)
     - pq_lp (mW)
     - gain_lp (dB)
     - flat_hp (dB)
     - flat_lp (dB)
     - Outcome
   * - 1.26
     - 480
     - 16.04
     - 31.30
     - 12.93
     - 23.54
     - 35.76
     - 14.36
     - 3.34
     - 3.64
     - flat_hp above 3; flat_lp above 3
   * - 1.26
     - 540
     - 16.11
     - 31.42
     - 13.03
     - 23.83
     - 35.76
     - 14.38
     - 3.09
     - 3.41
     - flat_hp above 3; flat_lp above 3
   * - 1.26
     - 600
     - 16.16
     - 31.49
     - 13.11
     - 24.04
     - 35.76
     - 14.39
     - 2.86
     - 3.19
     - flat_lp above 3
   * - 1.36
     - 480
     - 15.97
     - 30.88
     - 13.02
     - 24.30
     - 35.76
     - 14.82
     - 2.77
     - 3.05
     - flat_lp above 3
   * - 1.36
     - 540
     - 16.04
     - 30.95
     - 13.12
     - 24.57
     - 35.76
     - 14.84
     - 2.78
     - 2.82
     - margin 40.7 %, chosen
   * - 1.36
     - 600
     - 16.09
     - 30.98
     - 13.19
     - 24.75
     - 35.76
     - 14.84
     - 3.08
     - 2.62
     - flat_hp above 3
   * - 1.46
     - 480
     - 15.85
     - 29.92
     - 12.99
     - 24.30
     - 35.76
     - 14.99
     - 2.74
     - 2.44
     - margin 36.0 %
   * - 1.46
     - 540
     - 15.92
     - 29.96
     - 13.08
     - 24.54
     - 35.76
     - 15.00
     - 3.09
     - 2.38
     - flat_hp above 3
   * - 1.46
     - 600
     - 15.97
     - 29.97
     - 13.15
     - 24.71
     - 35.76
     - 15.00
     - 3.42
     - 2.68
     - flat_hp above 3

.. image:: figures/load_pull.png
