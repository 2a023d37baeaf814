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
     - 12.35654 mA (at least 9, at most 16) at ss_rc_low
   * - igd_core
     - idle
     - ff_rc_high
     - iq_main
     - met
     - 13.33311 mA (at least 9, at most 16) at ff_rc_high
   * - igd_core
     - idle
     - ss_hot_high_supply
     - iq_main
     - met
     - 12.96284 mA (at least 9, at most 16) at ss_hot_high_supply
   * - igd_core
     - idle
     - ff_hot_low_supply
     - iq_main
     - met
     - 13.49497 mA (at least 9, at most 16) at ff_hot_low_supply
   * - igd_bias
     - quiescent
     - ss_rc_low
     - pq_lp
     - met on the schematic
     - 29.5975 mW (at most 40) at ss_rc_low temp=85 vdd=1.65; 4 values from 21.205 to 29.598
   * - igd_bias
     - quiescent
     - ss_rc_low
     - pq_lp_mismatch
     - met on the schematic
     - 23.3402 mW (at most 40) at ss_rc_low sample 8; 30 values from 20.218 to 23.34
   * - igd_bias
     - quiescent
     - ss_rc_low
     - iq_spread
     - measured on the schematic
     - 0.03746891 (no limit) at ss_rc_low, sigma/mean of 30 samples
   * - igd_bias
     - quiescent
     - ss_rc_low
     - imbalance
     - measured on the schematic
     - -4.244581 % (no limit) at ss_rc_low, 3sigma of 30 samples; 2 values from -4.2446 to 4.3946
   * - igd_bias
     - quiescent
     - ss_rc_low
     - quiet
     - met on the schematic
     - -117.626 dBV (at most -54) at ss_rc_low
   * - igd_bias
     - quiescent
     - ff_rc_high
     - pq_lp
     - met on the schematic
     - 36.2883 mW (at most 40) at ff_rc_high temp=85 vdd=1.65; 4 values from 28.1 to 36.288
   * - igd_bias
     - quiescent
     - ff_rc_high
     - pq_lp_mismatch
     - met on the schematic
     - 38.9213 mW (at most 40) at ff_rc_high sample 8; 30 values from 34.325 to 38.921
   * - igd_bias
     - quiescent
     - ff_rc_high
     - iq_spread
     - measured on the schematic
     - 0.03298383 (no limit) at ff_rc_high, sigma/mean of 30 samples
   * - igd_bias
     - quiescent
     - ff_rc_high
     - imbalance
     - measured on the schematic
     - -3.87513 % (no limit) at ff_rc_high, 3sigma of 30 samples; 2 values from -3.8751 to 4.0119
   * - igd_bias
     - quiescent
     - ff_rc_high
     - quiet
     - met on the schematic
     - -105.41 dBV (at most -54) at ff_rc_high
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - pq_lp
     - met on the schematic
     - 32.2769 mW (at most 40) at ss_hot_high_supply temp=85 vdd=1.65; 4 values from 23.735 to 32.277
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - pq_lp_mismatch
     - met on the schematic
     - 34.6111 mW (at most 40) at ss_hot_high_supply sample 8; 30 values from 31.349 to 34.611
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - iq_spread
     - measured on the schematic
     - 0.02675863 (no limit) at ss_hot_high_supply, sigma/mean of 30 samples
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - imbalance
     - measured on the schematic
     - -3.176644 % (no limit) at ss_hot_high_supply, 3sigma of 30 samples; 2 values from -3.1766 to 3.292
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - quiet
     - met on the schematic
     - -94.3939 dBV (at most -54) at ss_hot_high_supply
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - pq_lp
     - met on the schematic
     - 34.1723 mW (at most 40) at ff_hot_low_supply temp=85 vdd=1.65; 4 values from 26.192 to 34.172
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - pq_lp_mismatch
     - met on the schematic
     - 28.5993 mW (at most 40) at ff_hot_low_supply sample 8; 30 values from 25.96 to 28.599
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - iq_spread
     - measured on the schematic
     - 0.02525833 (no limit) at ff_hot_low_supply, sigma/mean of 30 samples
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - imbalance
     - measured on the schematic
     - -2.940987 % (no limit) at ff_hot_low_supply, 3sigma of 30 samples; 2 values from -2.941 to 3.0478
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - quiet
     - met on the schematic
     - -116.378 dBV (at most -54) at ff_hot_low_supply
   * - igd_driver
     - sparam
     - ss_rc_low
     - gain_hp
     - missed on the schematic
     - 13.1747 dB (at least 14) at ss_rc_low temp=85 vdd=1.35; 4 values from 13.175 to 18.928, 1 outside
   * - igd_driver
     - sparam
     - ss_rc_low
     - gain_lp
     - missed on the schematic
     - 12.2677 dB (at least 14) at ss_rc_low temp=85 vdd=1.35; 4 values from 12.268 to 18.039, 2 outside
   * - igd_driver
     - sparam
     - ss_rc_low
     - flat_hp
     - met on the schematic
     - 2.63854 dB (at most 3) at ss_rc_low temp=-40 vdd=1.65; 4 values from 2.4794 to 2.6385
   * - igd_driver
     - sparam
     - ss_rc_low
     - flat_lp
     - met on the schematic
     - 2.96722 dB (at most 3) at ss_rc_low temp=-40 vdd=1.65; 4 values from 2.7413 to 2.9672
   * - igd_driver
     - sparam
     - ss_rc_low
     - k_hp
     - met on the schematic
     - 21.9141 (at least 1) at ss_rc_low temp=-40 vdd=1.65; 4 values from 21.914 to 59.178
   * - igd_driver
     - sparam
     - ss_rc_low
     - k_lp
     - met on the schematic
     - 23.1372 (at least 1) at ss_rc_low temp=-40 vdd=1.65; 4 values from 23.137 to 63.166
   * - igd_driver
     - sparam
     - ss_rc_low
     - delta_hp
     - met on the schematic
     - 0.760842 (at most 1) at ss_rc_low temp=-40 vdd=1.35; 4 values from 0.76069 to 0.76084
   * - igd_driver
     - sparam
     - ss_rc_low
     - delta_lp
     - met on the schematic
     - 0.760842 (at most 1) at ss_rc_low temp=-40 vdd=1.35; 4 values from 0.76069 to 0.76084
   * - igd_driver
     - sparam
     - ss_rc_low
     - s11_hp
     - met on the schematic
     - -12.4957 dB (at most -10) at ss_rc_low temp=85 vdd=1.65; 4 values from -13.156 to -12.496
   * - igd_driver
     - sparam
     - ss_rc_low
     - s11_lp
     - met on the schematic
     - -12.4768 dB (at most -10) at ss_rc_low temp=85 vdd=1.65; 4 values from -13.133 to -12.477
   * - igd_driver
     - sparam
     - ss_rc_low
     - k_hp_ground
     - met on the schematic
     - 8.33873 (at least 1) at ss_rc_low lgnd=0.3n temp=-40 vdd=1.65; 4 values from 8.3387 to 9.9966
   * - igd_driver
     - sparam
     - ss_rc_low
     - k_lp_ground
     - met on the schematic
     - 8.93047 (at least 1) at ss_rc_low lgnd=0.3n temp=-40 vdd=1.65; 4 values from 8.9305 to 10.017
   * - igd_driver
     - sparam
     - ss_rc_low
     - delta_hp_ground
     - met on the schematic
     - 0.76069 (at most 1) at ss_rc_low lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.76053 to 0.76069
   * - igd_driver
     - sparam
     - ss_rc_low
     - delta_lp_ground
     - met on the schematic
     - 0.76069 (at most 1) at ss_rc_low lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.76053 to 0.76069
   * - igd_driver
     - sparam
     - ff_rc_high
     - gain_hp
     - met on the schematic
     - 18.007 dB (at least 14) at ff_rc_high temp=85 vdd=1.35; 4 values from 18.007 to 26.424
   * - igd_driver
     - sparam
     - ff_rc_high
     - gain_lp
     - met on the schematic
     - 17.2546 dB (at least 14) at ff_rc_high temp=85 vdd=1.35; 4 values from 17.255 to 25.672
   * - igd_driver
     - sparam
     - ff_rc_high
     - flat_hp
     - met on the schematic
     - 2.59381 dB (at most 3) at ff_rc_high temp=-40 vdd=1.65; 4 values from 2.3593 to 2.5938
   * - igd_driver
     - sparam
     - ff_rc_high
     - flat_lp
     - met on the schematic
     - 2.17056 dB (at most 3) at ff_rc_high temp=-40 vdd=1.65; 4 values from 1.9254 to 2.1706
   * - igd_driver
     - sparam
     - ff_rc_high
     - k_hp
     - met on the schematic
     - 8.96132 (at least 1) at ff_rc_high temp=-40 vdd=1.65; 4 values from 8.9613 to 24.774
   * - igd_driver
     - sparam
     - ff_rc_high
     - k_lp
     - met on the schematic
     - 9.09181 (at least 1) at ff_rc_high temp=-40 vdd=1.65; 4 values from 9.0918 to 25.671
   * - igd_driver
     - sparam
     - ff_rc_high
     - delta_hp
     - met on the schematic
     - 0.759696 (at most 1) at ff_rc_high temp=-40 vdd=1.35; 4 values from 0.75958 to 0.7597
   * - igd_driver
     - sparam
     - ff_rc_high
     - delta_lp
     - met on the schematic
     - 0.759696 (at most 1) at ff_rc_high temp=-40 vdd=1.35; 4 values from 0.75958 to 0.7597
   * - igd_driver
     - sparam
     - ff_rc_high
     - s11_hp
     - met on the schematic
     - -10.8053 dB (at most -10) at ff_rc_high temp=85 vdd=1.65; 4 values from -11.252 to -10.805
   * - igd_driver
     - sparam
     - ff_rc_high
     - s11_lp
     - met on the schematic
     - -10.8199 dB (at most -10) at ff_rc_high temp=85 vdd=1.65; 4 values from -11.262 to -10.82
   * - igd_driver
     - sparam
     - ff_rc_high
     - k_hp_ground
     - met on the schematic
     - 4.05137 (at least 1) at ff_rc_high lgnd=0.3n temp=-40 vdd=1.65; 4 values from 4.0514 to 6.3725
   * - igd_driver
     - sparam
     - ff_rc_high
     - k_lp_ground
     - met on the schematic
     - 4.14063 (at least 1) at ff_rc_high lgnd=0.3n temp=-40 vdd=1.65; 4 values from 4.1406 to 6.376
   * - igd_driver
     - sparam
     - ff_rc_high
     - delta_hp_ground
     - met on the schematic
     - 0.759491 (at most 1) at ff_rc_high lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.75938 to 0.75949
   * - igd_driver
     - sparam
     - ff_rc_high
     - delta_lp_ground
     - met on the schematic
     - 0.759492 (at most 1) at ff_rc_high lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.75938 to 0.75949
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - gain_hp
     - met on the schematic
     - 16.6275 dB (at least 14) at ss_hot_high_supply temp=85 vdd=1.35; 4 values from 16.628 to 22.425
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - gain_lp
     - met on the schematic
     - 15.8314 dB (at least 14) at ss_hot_high_supply temp=85 vdd=1.35; 4 values from 15.831 to 21.695
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - flat_hp
     - met on the schematic
     - 2.83224 dB (at most 3) at ss_hot_high_supply temp=-40 vdd=1.35; 4 values from 2.52 to 2.8322
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - flat_lp
     - met on the schematic
     - 2.23629 dB (at most 3) at ss_hot_high_supply temp=-40 vdd=1.35; 4 values from 1.9296 to 2.2363
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - k_hp
     - met on the schematic
     - 10.2698 (at least 1) at ss_hot_high_supply temp=-40 vdd=1.65; 4 values from 10.27 to 24.095
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - k_lp
     - met on the schematic
     - 10.5266 (at least 1) at ss_hot_high_supply temp=-40 vdd=1.65; 4 values from 10.527 to 25.073
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - delta_hp
     - met on the schematic
     - 0.759708 (at most 1) at ss_hot_high_supply temp=-40 vdd=1.35; 4 values from 0.75959 to 0.75971
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - delta_lp
     - met on the schematic
     - 0.759708 (at most 1) at ss_hot_high_supply temp=-40 vdd=1.35; 4 values from 0.75959 to 0.75971
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - s11_hp
     - met on the schematic
     - -10.9822 dB (at most -10) at ss_hot_high_supply temp=85 vdd=1.65; 4 values from -11.446 to -10.982
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - s11_lp
     - met on the schematic
     - -11.0172 dB (at most -10) at ss_hot_high_supply temp=85 vdd=1.65; 4 values from -11.48 to -11.017
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - k_hp_ground
     - met on the schematic
     - 4.74932 (at least 1) at ss_hot_high_supply lgnd=0.3n temp=-40 vdd=1.65; 4 values from 4.7493 to 6.141
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - k_lp_ground
     - met on the schematic
     - 4.92484 (at least 1) at ss_hot_high_supply lgnd=0.3n temp=-40 vdd=1.65; 4 values from 4.9248 to 6.1532
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - delta_hp_ground
     - met on the schematic
     - 0.75951 (at most 1) at ss_hot_high_supply lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.75939 to 0.75951
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - delta_lp_ground
     - met on the schematic
     - 0.75951 (at most 1) at ss_hot_high_supply lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.75939 to 0.75951
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - gain_hp
     - met on the schematic
     - 15.3415 dB (at least 14) at ff_hot_low_supply temp=85 vdd=1.35; 4 values from 15.341 to 23.768
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - gain_lp
     - met on the schematic
     - 14.4974 dB (at least 14) at ff_hot_low_supply temp=85 vdd=1.35; 4 values from 14.497 to 22.902
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - flat_hp
     - met on the schematic
     - 2.51904 dB (at most 3) at ff_hot_low_supply temp=-40 vdd=1.65; 4 values from 2.4347 to 2.519
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - flat_lp
     - met on the schematic
     - 2.77864 dB (at most 3) at ff_hot_low_supply temp=-40 vdd=1.65; 4 values from 2.6526 to 2.7786
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - k_hp
     - met on the schematic
     - 17.1345 (at least 1) at ff_hot_low_supply temp=-40 vdd=1.65; 4 values from 17.134 to 54.788
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - k_lp
     - met on the schematic
     - 17.7854 (at least 1) at ff_hot_low_supply temp=-40 vdd=1.65; 4 values from 17.785 to 57.417
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - delta_hp
     - met on the schematic
     - 0.760826 (at most 1) at ff_hot_low_supply temp=-40 vdd=1.35; 4 values from 0.76067 to 0.76083
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - delta_lp
     - met on the schematic
     - 0.760826 (at most 1) at ff_hot_low_supply temp=-40 vdd=1.35; 4 values from 0.76067 to 0.76083
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - s11_hp
     - met on the schematic
     - -12.3607 dB (at most -10) at ff_hot_low_supply temp=85 vdd=1.65; 4 values from -13.109 to -12.361
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - s11_lp
     - met on the schematic
     - -12.3339 dB (at most -10) at ff_hot_low_supply temp=85 vdd=1.65; 4 values from -13.076 to -12.334
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - k_hp_ground
     - met on the schematic
     - 6.35847 (at least 1) at ff_hot_low_supply lgnd=0.3n temp=-40 vdd=1.65; 4 values from 6.3585 to 10.261
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - k_lp_ground
     - met on the schematic
     - 6.67869 (at least 1) at ff_hot_low_supply lgnd=0.3n temp=-40 vdd=1.65; 4 values from 6.6787 to 10.268
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - delta_hp_ground
     - met on the schematic
     - 0.760665 (at most 1) at ff_hot_low_supply lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.76052 to 0.76067
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - delta_lp_ground
     - met on the schematic
     - 0.760666 (at most 1) at ff_hot_low_supply lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.76052 to 0.76067
   * - igd_enable
     - function
     - ss_rc_low
     - function_tt
     - met on the schematic
     - 16.9325 dBm (at least 14) at ss_rc_low
   * - igd_enable
     - function
     - ss_rc_low
     - function
     - met on the schematic
     - 16.9325 dBm (at least 14) at ss_rc_low
   * - igd_enable
     - function
     - ss_rc_low
     - startup
     - met on the schematic
     - 2.5828e-08 dB (at most 0.1) at ss_rc_low
   * - igd_enable
     - function
     - ss_rc_low
     - spur_function
     - met on the schematic
     - -91.0231 dBc (at most -40) at ss_rc_low
   * - igd_enable
     - function
     - ff_rc_high
     - function_tt
     - met on the schematic
     - 19.7132 dBm (at least 14) at ff_rc_high
   * - igd_enable
     - function
     - ff_rc_high
     - function
     - met on the schematic
     - 19.7132 dBm (at least 14) at ff_rc_high
   * - igd_enable
     - function
     - ff_rc_high
     - startup
     - met on the schematic
     - 1.07105e-06 dB (at most 0.1) at ff_rc_high
   * - igd_enable
     - function
     - ff_rc_high
     - spur_function
     - met on the schematic
     - -86.701 dBc (at most -40) at ff_rc_high
   * - igd_enable
     - function
     - ss_hot_high_supply
     - function_tt
     - met on the schematic
     - 18.7602 dBm (at least 14) at ss_hot_high_supply
   * - igd_enable
     - function
     - ss_hot_high_supply
     - function
     - met on the schematic
     - 18.7602 dBm (at least 14) at ss_hot_high_supply
   * - igd_enable
     - function
     - ss_hot_high_supply
     - startup
     - met on the schematic
     - 9.36978e-06 dB (at most 0.1) at ss_hot_high_supply
   * - igd_enable
     - function
     - ss_hot_high_supply
     - spur_function
     - met on the schematic
     - -81.3368 dBc (at most -40) at ss_hot_high_supply
   * - igd_enable
     - function
     - ff_hot_low_supply
     - function_tt
     - met on the schematic
     - 16.5363 dBm (at least 14) at ff_hot_low_supply
   * - igd_enable
     - function
     - ff_hot_low_supply
     - function
     - met on the schematic
     - 16.5363 dBm (at least 14) at ff_hot_low_supply
   * - igd_enable
     - function
     - ff_hot_low_supply
     - startup
     - met on the schematic
     - 2.57491e-05 dB (at most 0.1) at ff_hot_low_supply
   * - igd_enable
     - function
     - ff_hot_low_supply
     - spur_function
     - met on the schematic
     - -82.2874 dBc (at most -40) at ff_hot_low_supply
   * - T3 trap and feed
     - cmz
     - ss_rc_low
     - zcm_hp
     - met on the schematic
     - 5.151576 ohm (at most 6.5) at ss_rc_low
   * - T3 trap and feed
     - cmz
     - ss_rc_low
     - zcm_lp
     - met on the schematic
     - 5.151247 ohm (at most 6.5) at ss_rc_low
   * - T3 trap and feed
     - cmz
     - ff_rc_high
     - zcm_hp
     - met on the schematic
     - 4.779045 ohm (at most 6.5) at ff_rc_high
   * - T3 trap and feed
     - cmz
     - ff_rc_high
     - zcm_lp
     - met on the schematic
     - 4.785654 ohm (at most 6.5) at ff_rc_high
   * - T3 trap and feed
     - cmz
     - ss_hot_high_supply
     - zcm_hp
     - met on the schematic
     - 4.591549 ohm (at most 6.5) at ss_hot_high_supply
   * - T3 trap and feed
     - cmz
     - ss_hot_high_supply
     - zcm_lp
     - met on the schematic
     - 4.593194 ohm (at most 6.5) at ss_hot_high_supply
   * - T3 trap and feed
     - cmz
     - ff_hot_low_supply
     - zcm_hp
     - met on the schematic
     - 4.815688 ohm (at most 6.5) at ff_hot_low_supply
   * - T3 trap and feed
     - cmz
     - ff_hot_low_supply
     - zcm_lp
     - met on the schematic
     - 4.816488 ohm (at most 6.5) at ff_hot_low_supply

2 of 96 judged rows missed or failed.
