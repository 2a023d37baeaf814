Crossed corners
===============

This page is written by ``make crossed`` (``igloo/crossed.py``) and is not edited by hand.
Each block's shortest bench ran once through ``signoff sim`` on a copy of the project's
configuration that adds the four corners below, with igd_core extracted and the other
leaves from their schematics. These corners are outside the specification's three and
are not part of the sign-off. A row's supply and temperature points are those of its
configuration where it has them, else the corner's own. The outcome column copies signoff's own
words, which say "on the schematic" because three of the four cells have no layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - ss_rc_low
     - ss
     - 1.35
     - -40
     - low
     - low
   * - ff_rc_high
     - ff
     - 1.65
     - -40
     - high
     - high
   * - ss_hot_high_supply
     - ss
     - 1.65
     - 85
     - high
     - high
   * - ff_hot_low_supply
     - ff
     - 1.35
     - 85
     - low
     - low

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Corner
     - Row
     - Outcome
     - Figure
   * - igd_core
     - idle
     - ss_rc_low
     - iq_main
     - met
     - 10.2513 mA (at least 9, at most 16) at ss_rc_low
   * - igd_core
     - idle
     - ff_rc_high
     - iq_main
     - met
     - 13.95511 mA (at least 9, at most 16) at ff_rc_high
   * - igd_core
     - idle
     - ss_hot_high_supply
     - iq_main
     - met
     - 14.40065 mA (at least 9, at most 16) at ss_hot_high_supply
   * - igd_core
     - idle
     - ff_hot_low_supply
     - iq_main
     - met
     - 12.71994 mA (at least 9, at most 16) at ff_hot_low_supply
   * - igd_bias
     - quiescent
     - ss_rc_low
     - pq_lp
     - met on the schematic
     - 33.8064 mW (at most 40) at ss_rc_low temp=85 vdd=1.65; 4 values from 19.709 to 33.806
   * - igd_bias
     - quiescent
     - ss_rc_low
     - pq_lp_mismatch
     - met on the schematic
     - 20.937 mW (at most 40) at ss_rc_low sample 3; 30 values from 18.584 to 20.937
   * - igd_bias
     - quiescent
     - ss_rc_low
     - iq_spread
     - measured on the schematic
     - 0.03216998 (no limit) at ss_rc_low, sigma/mean of 30 samples
   * - igd_bias
     - quiescent
     - ss_rc_low
     - imbalance
     - measured on the schematic
     - -3.675151 % (no limit) at ss_rc_low, 3sigma of 30 samples; 2 values from -3.6752 to 3.7634
   * - igd_bias
     - quiescent
     - ss_rc_low
     - quiet
     - met on the schematic
     - -93.0124 dBV (at most -54) at ss_rc_low
   * - igd_bias
     - quiescent
     - ff_rc_high
     - pq_lp
     - met on the schematic
     - 39.4765 mW (at most 40) at ff_rc_high temp=85 vdd=1.65; 4 values from 20.85 to 39.477
   * - igd_bias
     - quiescent
     - ff_rc_high
     - pq_lp_mismatch
     - met on the schematic
     - 36.9527 mW (at most 40) at ff_rc_high sample 3; 30 values from 33.237 to 36.953
   * - igd_bias
     - quiescent
     - ff_rc_high
     - iq_spread
     - measured on the schematic
     - 0.02860734 (no limit) at ff_rc_high, sigma/mean of 30 samples
   * - igd_bias
     - quiescent
     - ff_rc_high
     - imbalance
     - measured on the schematic
     - -3.31225 % (no limit) at ff_rc_high, 3sigma of 30 samples; 2 values from -3.3123 to 3.3915
   * - igd_bias
     - quiescent
     - ff_rc_high
     - quiet
     - met on the schematic
     - -81.4003 dBV (at most -54) at ff_rc_high
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - pq_lp
     - met on the schematic
     - 33.5858 mW (at most 40) at ss_hot_high_supply temp=85 vdd=1.65; 4 values from 19.532 to 33.586
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - pq_lp_mismatch
     - met on the schematic
     - 35.1159 mW (at most 40) at ss_hot_high_supply sample 3; 30 values from 32.102 to 35.116
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - iq_spread
     - measured on the schematic
     - 0.02443996 (no limit) at ss_hot_high_supply, sigma/mean of 30 samples
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - imbalance
     - measured on the schematic
     - -2.676798 % (no limit) at ss_hot_high_supply, 3sigma of 30 samples; 2 values from -2.6768 to 2.7404
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - quiet
     - met on the schematic
     - -85.1174 dBV (at most -54) at ss_hot_high_supply
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - pq_lp
     - missed on the schematic
     - 40.0534 mW (at most 40) at ff_hot_low_supply temp=85 vdd=1.65; 4 values from 21.258 to 40.053, 1 outside
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - pq_lp_mismatch
     - met on the schematic
     - 26.7816 mW (at most 40) at ff_hot_low_supply sample 3; 30 values from 24.696 to 26.782
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - iq_spread
     - measured on the schematic
     - 0.02172756 (no limit) at ff_hot_low_supply, sigma/mean of 30 samples
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - imbalance
     - measured on the schematic
     - -2.515547 % (no limit) at ff_hot_low_supply, 3sigma of 30 samples; 2 values from -2.5155 to 2.5733
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - quiet
     - met on the schematic
     - -90.7073 dBV (at most -54) at ff_hot_low_supply
   * - igd_driver
     - sparam
     - ss_rc_low
     - gain_hp
     - met on the schematic
     - 14.698 dB (at least 14) at ss_rc_low temp=85 vdd=1.35; 4 values from 14.698 to 21.22
   * - igd_driver
     - sparam
     - ss_rc_low
     - gain_lp
     - missed on the schematic
     - 13.8255 dB (at least 14) at ss_rc_low temp=85 vdd=1.35; 4 values from 13.825 to 20.442, 1 outside
   * - igd_driver
     - sparam
     - ss_rc_low
     - flat_hp
     - met on the schematic
     - 2.65317 dB (at most 3) at ss_rc_low temp=-40 vdd=1.65; 4 values from 2.5376 to 2.6532
   * - igd_driver
     - sparam
     - ss_rc_low
     - flat_lp
     - missed on the schematic
     - 3.04728 dB (at most 3) at ss_rc_low temp=-40 vdd=1.65; 4 values from 2.8457 to 3.0473, 1 outside
   * - igd_driver
     - sparam
     - ss_rc_low
     - k_hp
     - met on the schematic
     - 22.9224 (at least 1) at ss_rc_low temp=-40 vdd=1.65; 4 values from 22.922 to 61.196
   * - igd_driver
     - sparam
     - ss_rc_low
     - k_lp
     - met on the schematic
     - 20.5001 (at least 1) at ss_rc_low temp=-40 vdd=1.65; 4 values from 20.5 to 62.221
   * - igd_driver
     - sparam
     - ss_rc_low
     - delta_hp
     - met on the schematic
     - 0.963498 (at most 1) at ss_rc_low temp=-40 vdd=1.65; 4 values from 0.96334 to 0.9635
   * - igd_driver
     - sparam
     - ss_rc_low
     - delta_lp
     - met on the schematic
     - 0.963483 (at most 1) at ss_rc_low temp=-40 vdd=1.65; 4 values from 0.96333 to 0.96348
   * - igd_driver
     - sparam
     - ff_rc_high
     - gain_hp
     - met on the schematic
     - 16.6067 dB (at least 14) at ff_rc_high temp=85 vdd=1.35; 4 values from 16.607 to 26.578
   * - igd_driver
     - sparam
     - ff_rc_high
     - gain_lp
     - met on the schematic
     - 15.7425 dB (at least 14) at ff_rc_high temp=85 vdd=1.35; 4 values from 15.742 to 25.842
   * - igd_driver
     - sparam
     - ff_rc_high
     - flat_hp
     - met on the schematic
     - 2.54783 dB (at most 3) at ff_rc_high temp=-40 vdd=1.65; 4 values from 2.2157 to 2.5478
   * - igd_driver
     - sparam
     - ff_rc_high
     - flat_lp
     - met on the schematic
     - 2.09449 dB (at most 3) at ff_rc_high temp=-40 vdd=1.65; 4 values from 1.8225 to 2.0945
   * - igd_driver
     - sparam
     - ff_rc_high
     - k_hp
     - met on the schematic
     - 17.3815 (at least 1) at ff_rc_high temp=-40 vdd=1.65; 4 values from 17.381 to 56.984
   * - igd_driver
     - sparam
     - ff_rc_high
     - k_lp
     - met on the schematic
     - 15.7561 (at least 1) at ff_rc_high temp=-40 vdd=1.65; 4 values from 15.756 to 57.817
   * - igd_driver
     - sparam
     - ff_rc_high
     - delta_hp
     - met on the schematic
     - 0.968036 (at most 1) at ff_rc_high temp=85 vdd=1.65; 4 values from 0.96801 to 0.96804
   * - igd_driver
     - sparam
     - ff_rc_high
     - delta_lp
     - met on the schematic
     - 0.968025 (at most 1) at ff_rc_high temp=85 vdd=1.65; 4 values from 0.968 to 0.96803
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - gain_hp
     - met on the schematic
     - 15.9031 dB (at least 14) at ss_hot_high_supply temp=85 vdd=1.35; 4 values from 15.903 to 22.381
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - gain_lp
     - met on the schematic
     - 15.0366 dB (at least 14) at ss_hot_high_supply temp=85 vdd=1.35; 4 values from 15.037 to 21.641
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - flat_hp
     - met on the schematic
     - 2.78344 dB (at most 3) at ss_hot_high_supply temp=-40 vdd=1.65; 4 values from 2.4235 to 2.7834
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - flat_lp
     - met on the schematic
     - 2.13623 dB (at most 3) at ss_hot_high_supply temp=-40 vdd=1.65; 4 values from 1.9746 to 2.1362
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - k_hp
     - met on the schematic
     - 12.5216 (at least 1) at ss_hot_high_supply temp=-40 vdd=1.65; 4 values from 12.522 to 32.515
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - k_lp
     - met on the schematic
     - 10.8066 (at least 1) at ss_hot_high_supply temp=-40 vdd=1.65; 4 values from 10.807 to 32.827
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - delta_hp
     - met on the schematic
     - 0.968117 (at most 1) at ss_hot_high_supply temp=-40 vdd=1.65; 4 values from 0.96809 to 0.96812
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - delta_lp
     - met on the schematic
     - 0.968102 (at most 1) at ss_hot_high_supply temp=-40 vdd=1.65; 4 values from 0.96808 to 0.9681
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - gain_hp
     - met on the schematic
     - 15.7052 dB (at least 14) at ff_hot_low_supply temp=85 vdd=1.35; 4 values from 15.705 to 25.792
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - gain_lp
     - met on the schematic
     - 14.8369 dB (at least 14) at ff_hot_low_supply temp=85 vdd=1.35; 4 values from 14.837 to 25.037
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - flat_hp
     - met on the schematic
     - 2.54441 dB (at most 3) at ff_hot_low_supply temp=-40 vdd=1.35; 4 values from 2.434 to 2.5444
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - flat_lp
     - met on the schematic
     - 2.81882 dB (at most 3) at ff_hot_low_supply temp=-40 vdd=1.65; 4 values from 2.713 to 2.8188
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - k_hp
     - met on the schematic
     - 11.483 (at least 1) at ff_hot_low_supply temp=-40 vdd=1.65; 4 values from 11.483 to 36.979
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - k_lp
     - met on the schematic
     - 10.6044 (at least 1) at ff_hot_low_supply temp=-40 vdd=1.65; 4 values from 10.604 to 37.623
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - delta_hp
     - met on the schematic
     - 0.963713 (at most 1) at ff_hot_low_supply temp=-40 vdd=1.65; 4 values from 0.96339 to 0.96371
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - delta_lp
     - met on the schematic
     - 0.963698 (at most 1) at ff_hot_low_supply temp=-40 vdd=1.65; 4 values from 0.96338 to 0.9637
   * - igd_enable
     - function
     - ss_rc_low
     - function_tt
     - met on the schematic
     - 16.7757 dBm (at least 14) at ss_rc_low
   * - igd_enable
     - function
     - ss_rc_low
     - function
     - met on the schematic
     - 16.7757 dBm (at least 14) at ss_rc_low
   * - igd_enable
     - function
     - ss_rc_low
     - startup
     - met on the schematic
     - 6.16371e-05 dB (at most 0.1) at ss_rc_low
   * - igd_enable
     - function
     - ss_rc_low
     - spur_function
     - met on the schematic
     - -94.3785 dBc (at most -40) at ss_rc_low
   * - igd_enable
     - function
     - ff_rc_high
     - function_tt
     - met on the schematic
     - 19.8028 dBm (at least 14) at ff_rc_high
   * - igd_enable
     - function
     - ff_rc_high
     - function
     - met on the schematic
     - 19.8028 dBm (at least 14) at ff_rc_high
   * - igd_enable
     - function
     - ff_rc_high
     - startup
     - met on the schematic
     - 6.41196e-05 dB (at most 0.1) at ff_rc_high
   * - igd_enable
     - function
     - ff_rc_high
     - spur_function
     - met on the schematic
     - -94.3554 dBc (at most -40) at ff_rc_high
   * - igd_enable
     - function
     - ss_hot_high_supply
     - function_tt
     - met on the schematic
     - 18.6919 dBm (at least 14) at ss_hot_high_supply
   * - igd_enable
     - function
     - ss_hot_high_supply
     - function
     - met on the schematic
     - 18.6919 dBm (at least 14) at ss_hot_high_supply
   * - igd_enable
     - function
     - ss_hot_high_supply
     - startup
     - met on the schematic
     - 0.00049206 dB (at most 0.1) at ss_hot_high_supply
   * - igd_enable
     - function
     - ss_hot_high_supply
     - spur_function
     - met on the schematic
     - -94.3602 dBc (at most -40) at ss_hot_high_supply
   * - igd_enable
     - function
     - ff_hot_low_supply
     - function_tt
     - met on the schematic
     - 16.4515 dBm (at least 14) at ff_hot_low_supply
   * - igd_enable
     - function
     - ff_hot_low_supply
     - function
     - met on the schematic
     - 16.4515 dBm (at least 14) at ff_hot_low_supply
   * - igd_enable
     - function
     - ff_hot_low_supply
     - startup
     - met on the schematic
     - 0.00028458 dB (at most 0.1) at ff_hot_low_supply
   * - igd_enable
     - function
     - ff_hot_low_supply
     - spur_function
     - met on the schematic
     - -94.3736 dBc (at most -40) at ff_hot_low_supply
   * - T3 trap and feed
     - cmz
     - ss_rc_low
     - zcm_hp
     - met on the schematic
     - 5.489124 ohm (at most 6.5) at ss_rc_low
   * - T3 trap and feed
     - cmz
     - ss_rc_low
     - zcm_lp
     - met on the schematic
     - 5.489368 ohm (at most 6.5) at ss_rc_low
   * - T3 trap and feed
     - cmz
     - ff_rc_high
     - zcm_hp
     - met on the schematic
     - 4.70751 ohm (at most 6.5) at ff_rc_high
   * - T3 trap and feed
     - cmz
     - ff_rc_high
     - zcm_lp
     - met on the schematic
     - 4.713302 ohm (at most 6.5) at ff_rc_high
   * - T3 trap and feed
     - cmz
     - ss_hot_high_supply
     - zcm_hp
     - met on the schematic
     - 4.387308 ohm (at most 6.5) at ss_hot_high_supply
   * - T3 trap and feed
     - cmz
     - ss_hot_high_supply
     - zcm_lp
     - met on the schematic
     - 4.388539 ohm (at most 6.5) at ss_hot_high_supply
   * - T3 trap and feed
     - cmz
     - ff_hot_low_supply
     - zcm_hp
     - met on the schematic
     - 5.088228 ohm (at most 6.5) at ff_hot_low_supply
   * - T3 trap and feed
     - cmz
     - ff_hot_low_supply
     - zcm_lp
     - met on the schematic
     - 5.089753 ohm (at most 6.5) at ff_hot_low_supply

3 of 72 judged rows missed or failed.
