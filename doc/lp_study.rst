Low-power mode study
====================

This page is written by ``make lpstudy`` (``python3 -m igloo.lp_study``) and is not edited by hand.

In low-power mode the auxiliary pair's bias is pulled to ground and the main pair alone conducts. The options below change how low-power mode loads and biases the main pair, so that it draws less supply power than high-power mode at the same output. A detector loop to the mode pin is worth building only if low-power mode draws at least 15 % less than high-power mode at 6 dB below high power's output at 3 dBm of drive, with every low-power row of the specification met.

Options
-------

.. list-table::
   :header-rows: 1

   * - Option
     - Name
     - Change in the copy
   * - a
     - today's low-power mode
     - The auxiliary pair's bias is pulled to ground and the main pair alone conducts, as the product is.
   * - b
     - switched rf_out shunt and drain tuning
     - The tuning MIM at rf_out (27.45 um square) becomes a 26 um square MIM to ground through a 4000 um g5v0d10v5 switch that is closed in high power, its gate fed through about 2 kOhm and held at RF ground by a 50 um square MIM. A 26 um MIM from each cascode drain meets a 2000 um g5v0d10v5 switch between the two, closed in low power. Each open switch's node rests at vdd through about 20 kOhm of res_high_po.
   * - b2
     - switched rf_out shunt and lighter drain tuning
     - As b with 22 um drain MIMs, which raise low power's drain load further and narrow its band.
   * - c
     - switched T3 tap
     - T3's secondary is tapped at 0.15 of its turns from its grounded end and its primary is 1.3 nH. High power grounds the end of the secondary and low power the tap, each through a DC-blocking MIM of about 29 pF (120 um square, an array of the kit's 30 um units) and a 15000 um g5v0d10v5 switch, each gate fed and bypassed as in b. The rf_out tuning MIM is 31 um square.
   * - d
     - segmented main pair
     - 75 of the main pair's 225 fingers a side take their gate through two 30 um coupling MIMs from gp and their bias from vb_main through an nfet_01v8 pass switch, which opens in low power while a second one grounds the segment's bias. Both parts run at the main replica's current density, so the replica and ib_main are unchanged. igd_core is redrawn with the segment in its second row.
   * - e
     - switched rf_out shunt and lighter drain tuning, with less driver current
     - Option b2 with 13 of the driver mirror's 70 units on a drain switch that aux_off opens, so that low power runs the driver at less current. The cut spends the low-power gain that option b2 gained over today's at 0.05 dB per percent of driver current, the sensitivity given in IGLOO-DRIVE architecture, section Step 7, and is at most half the mirror.

Every switch is a kit device driven from aux_off through kit inverters (hp_on, and the buffered hp_gate and lp_gate), so that en low leaves every switch in its low-power state. Switches that see the output swing are nfet_g5v0d10v5, the others nfet_01v8.

Method
------

Each option is a copy of the project under ``build/lp_study/`` with the change made in its text. Each copy draws and extracts igd_core and runs ``signoff sim`` with ``-j 1`` on the package model of every bench, so every figure comes from the extracted igd_core with the other cells from their schematics. A copy whose igd_core is redrawn must first pass signoff's lvs check. The copy's configuration adds two stretch rows that record drive_hp's and drive_lp's supply power, and the figures are read from each run's values file.

The target output is high power's output at 3 dBm of drive less 6 dB. Each mode is run at its full drive (3 dBm in high power, -5 dBm in low power) and at -16, -12 and -8 dBm, extended by 4 dB steps if the target is not between two points. The drive that gives the target is interpolated linearly in dB between the two points around it, and one more run is made at that drive. The drive and the supply power at the target are then interpolated linearly in output dBm between the two runs nearest to it on either side. The saving is one less the ratio of low to high power's supply power there.

Option e is built on the option of b to d with the largest saving at tt among those whose low-power rows are met there. The best option, chosen by the same rule from b to e, is also run at ss and ff.

gain_lp and flat_lp come from the sparam bench, pout_lp and pae_lp from drive_lp at -5 dBm, and vpeak_1v8 and vpeak_5v0 from the peak bench, which runs both modes and the mode edges, at the specification's 1.65 V and at -40 and 85 C at tt, 85 C at ss and -40 C at ff. The other figures are at the point named in each row (tt is 1.5 V and 27 C, ss 1.35 V and 85 C, ff 1.65 V and -40 C).

Supply power at the target output
---------------------------------

.. list-table::
   :header-rows: 1

   * - Option
     - Point
     - Copy
     - pout_hp at 3 dBm (dBm)
     - pae_hp at 3 dBm (%)
     - Target (dBm)
     - HP drive (dBm)
     - HP supply (mW)
     - LP drive (dBm)
     - LP supply (mW)
     - Saving (%)
   * - a
     - tt
     - ``a_tt``
     - 18.16
     - 33.44
     - 12.16
     - -10.78
     - 77.93
     - -9.79
     - 77.56
     - 0.5
   * - b
     - tt
     - ``b_tt``
     - 17.69
     - 31.39
     - 11.69
     - -10.73
     - 75.93
     - -9.87
     - 71.03
     - 6.5
   * - b2
     - tt
     - ``b2_tt``
     - 17.72
     - 31.59
     - 11.72
     - -10.77
     - 75.99
     - -10.25
     - 69.48
     - 8.6
   * - c
     - tt
     - ``c_tt``
     - 17.14
     - 28.36
     - 11.14
     - -11.88
     - 67.15
     - -10.91
     - 67.61
     - -0.7
   * - d
     - tt
     - ``d_tt``
     - 18.15
     - 33.12
     - 12.15
     - -10.29
     - 78.38
     - -5.01
     - 77.95
     - 0.6
   * - e
     - tt
     - ``e_tt``
     - 17.73
     - 31.58
     - 11.73
     - -10.77
     - 75.99
     - -9.25
     - 68.31
     - 10.1
   * - e
     - ss
     - ``e_ss``
     - 15.29
     - 25.92
     - 9.29
     - -10.34
     - 60.92
     - -9.01
     - 52.12
     - 14.5
   * - e
     - ff
     - ``e_ff``
     - 19.20
     - 33.63
     - 13.20
     - -13.81
     - 90.49
     - -12.16
     - 83.59
     - 7.6

Low-power rows
--------------

.. list-table::
   :header-rows: 1

   * - Option
     - Point
     - gain_lp (dB)
     - pout_lp (dBm)
     - pae_lp (%)
     - flat_lp (dB)
     - vpeak_1v8 (V)
     - vpeak_5v0 (V)
     - Outcome against the budget
   * - a
     - tt
     - 18.07
     - 16.15
     - 32.22
     - 2.23
     - 1.775
     - 3.100
     - saving 14.5 points short
   * - b
     - tt
     - 18.68
     - 15.27
     - 29.19
     - 2.43
     - 1.782
     - 3.208
     - saving 8.5 points short
   * - b2
     - tt
     - 19.00
     - 15.52
     - 31.36
     - 2.94
     - 1.777
     - 3.208
     - saving 6.4 points short
   * - c
     - tt
     - 18.69
     - 15.81
     - 30.65
     - 2.53
     - 1.774
     - 3.230
     - saving 15.7 points short
   * - d
     - tt
     - 12.51
     - 12.16
     - 20.67
     - 2.55
     - 1.803
     - 3.067
     - saving 14.4 points short; gain_lp 12.51 dB below 14
   * - e
     - tt
     - 17.91
     - 15.15
     - 30.89
     - 2.96
     - 1.775
     - 3.209
     - saving 4.9 points short
   * - e
     - ss
     - 15.69
     - 13.17
     - 26.42
     - 2.46
     - 1.762
     - 3.024
     - saving 0.5 points short
   * - e
     - ff
     - 22.64
     - 17.10
     - 33.91
     - 3.51
     - 1.825
     - 3.279
     - saving 7.4 points short; flat_lp 3.51 dB above 3

Every figure above comes from one run of ``make lpstudy``, 109 simulations by ``signoff sim`` in the copies named in the first table, taken from the working tree on commit 3af42c2, with its results kept in ``build/lp_study/results.json``. Each copy keeps its decks, logs and values under its own ``build/study/``.

.. image:: figures/lp_study.png

Conclusion
----------

No option meets the budget at every point. The best, option e (switched rf_out shunt and lighter drain tuning, with less driver current), saves 10.1 % of its high-power supply at 11.73 dBm at tt, 4.9 points short of the 15 %. At ss (1.35 V, 85 C) it saves 14.5 %, 0.5 points short, with every low-power row met. At ff (1.65 V, -40 C) it saves 7.6 %, 7.4 points short, and misses flat_lp 3.51 dB above 3. Today's low-power mode saves 0.5 % at 12.16 dBm. At option e's target, today's design draws 75.2 mW in high power and 75.1 mW in low power, against 76.0 and 68.3 mW with option e, so option e draws 9.2 % less than today's high-power mode there. Its switches cost high power 0.43 dB of output at 3 dBm of drive (17.73 against 18.16 dBm) and PAE falls from 33.4 to 31.6 %, so part of the saving against its own high power is that loss. The lighter drain tuning of option b2 takes the saving from 6.5 to 8.6 % and flat_lp from 2.43 to 2.94 dB, because the higher load narrows low power's band. The driver cut of option e adds 1.5 points to option b2's saving. At tt the budget needs low power at 64.6 mW, 3.7 mW below what it draws. The load that gives the saving also narrows low power's band, so flat_lp bounds how far it can rise, and the switches that change it cost high power its output and PAE.
