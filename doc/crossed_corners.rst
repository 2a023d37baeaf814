Crossed corners
===============

This page is written by ``make crossed`` (``igloo/crossed.py``) and is not edited by hand.
Each block's shortest bench ran once through ``signoff sim`` on a copy of the project's
configuration that adds the four corners below, on the netlists that the configuration
gives, so every drawn cell is extracted. These corners are outside the specification's three
and are not part of the sign-off. A row's supply and temperature points are those of its
configuration where it has them, else the corner's own. The outcome column copies signoff's own
words.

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
     - met
     - 29.7515 mW (at most 40) at ss_rc_low temp=85 vdd=1.65; 4 values from 21.384 to 29.752
   * - igd_bias
     - quiescent
     - ss_rc_low
     - pq_lp_mismatch
     - met
     - 22.4118 mW (at most 40) at ss_rc_low sample 2; 30 values from 19.814 to 22.412
   * - igd_bias
     - quiescent
     - ss_rc_low
     - iq_spread
     - measured
     - 0.03333983 (no limit) at ss_rc_low, sigma/mean of 30 samples
   * - igd_bias
     - quiescent
     - ss_rc_low
     - imbalance
     - measured
     - -3.81687 % (no limit) at ss_rc_low, 3sigma of 30 samples; 2 values from -3.8169 to 3.4016
   * - igd_bias
     - quiescent
     - ss_rc_low
     - quiet
     - met
     - -122.155 dBV (at most -54) at ss_rc_low
   * - igd_bias
     - quiescent
     - ss_rc_low
     - iref_on
     - measured
     - 0.798612 V (no limit) at ss_rc_low
   * - igd_bias
     - quiescent
     - ff_rc_high
     - pq_lp
     - met
     - 36.1167 mW (at most 40) at ff_rc_high temp=85 vdd=1.65; 4 values from 27.964 to 36.117
   * - igd_bias
     - quiescent
     - ff_rc_high
     - pq_lp_mismatch
     - met
     - 37.1303 mW (at most 40) at ff_rc_high sample 9; 30 values from 33.201 to 37.13
   * - igd_bias
     - quiescent
     - ff_rc_high
     - iq_spread
     - measured
     - 0.03047034 (no limit) at ff_rc_high, sigma/mean of 30 samples
   * - igd_bias
     - quiescent
     - ff_rc_high
     - imbalance
     - measured
     - -3.488568 % (no limit) at ff_rc_high, 3sigma of 30 samples; 2 values from -3.4886 to 3.1092
   * - igd_bias
     - quiescent
     - ff_rc_high
     - quiet
     - met
     - -102.065 dBV (at most -54) at ff_rc_high
   * - igd_bias
     - quiescent
     - ff_rc_high
     - iref_on
     - measured
     - 0.764206 V (no limit) at ff_rc_high
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - pq_lp
     - met
     - 32.4332 mW (at most 40) at ss_hot_high_supply temp=85 vdd=1.65; 4 values from 23.914 to 32.433
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - pq_lp_mismatch
     - met
     - 33.6377 mW (at most 40) at ss_hot_high_supply sample 2; 30 values from 30.628 to 33.638
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - iq_spread
     - measured
     - 0.02476833 (no limit) at ss_hot_high_supply, sigma/mean of 30 samples
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - imbalance
     - measured
     - -2.85302 % (no limit) at ss_hot_high_supply, 3sigma of 30 samples; 2 values from -2.853 to 2.5415
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - quiet
     - met
     - -96.5318 dBV (at most -54) at ss_hot_high_supply
   * - igd_bias
     - quiescent
     - ss_hot_high_supply
     - iref_on
     - measured
     - 0.756294 V (no limit) at ss_hot_high_supply
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - pq_lp
     - met
     - 33.9996 mW (at most 40) at ff_hot_low_supply temp=85 vdd=1.65; 4 values from 26.055 to 34
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - pq_lp_mismatch
     - met
     - 27.5799 mW (at most 40) at ff_hot_low_supply sample 2; 30 values from 25.344 to 27.58
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - iq_spread
     - measured
     - 0.02307933 (no limit) at ff_hot_low_supply, sigma/mean of 30 samples
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - imbalance
     - measured
     - -2.646322 % (no limit) at ff_hot_low_supply, 3sigma of 30 samples; 2 values from -2.6463 to 2.3554
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - quiet
     - met
     - -121.137 dBV (at most -54) at ff_hot_low_supply
   * - igd_bias
     - quiescent
     - ff_hot_low_supply
     - iref_on
     - measured
     - 0.72038 V (no limit) at ff_hot_low_supply
   * - igd_driver
     - sparam
     - ss_rc_low
     - gain_hp
     - missed
     - 13.3268 dB (at least 14) at ss_rc_low temp=85 vdd=1.35; 4 values from 13.327 to 19.127, 1 outside
   * - igd_driver
     - sparam
     - ss_rc_low
     - gain_lp
     - missed
     - 12.4308 dB (at least 14) at ss_rc_low temp=85 vdd=1.35; 4 values from 12.431 to 18.246, 2 outside
   * - igd_driver
     - sparam
     - ss_rc_low
     - flat_hp
     - met
     - 2.58738 dB (at most 3) at ss_rc_low temp=-40 vdd=1.65; 4 values from 2.4124 to 2.5874
   * - igd_driver
     - sparam
     - ss_rc_low
     - flat_lp
     - met
     - 2.89486 dB (at most 3) at ss_rc_low temp=-40 vdd=1.65; 4 values from 2.6557 to 2.8949
   * - igd_driver
     - sparam
     - ss_rc_low
     - k_hp
     - met
     - 22.7591 (at least 1) at ss_rc_low temp=-40 vdd=1.65; 4 values from 22.759 to 63.653
   * - igd_driver
     - sparam
     - ss_rc_low
     - k_lp
     - met
     - 23.3428 (at least 1) at ss_rc_low temp=-40 vdd=1.65; 4 values from 23.343 to 66.81
   * - igd_driver
     - sparam
     - ss_rc_low
     - delta_hp
     - met
     - 0.760842 (at most 1) at ss_rc_low temp=-40 vdd=1.35; 4 values from 0.76069 to 0.76084
   * - igd_driver
     - sparam
     - ss_rc_low
     - delta_lp
     - met
     - 0.760842 (at most 1) at ss_rc_low temp=-40 vdd=1.35; 4 values from 0.76069 to 0.76084
   * - igd_driver
     - sparam
     - ss_rc_low
     - s11_hp
     - met
     - -13.4365 dB (at most -10) at ss_rc_low temp=85 vdd=1.65; 4 values from -14.233 to -13.437
   * - igd_driver
     - sparam
     - ss_rc_low
     - s11_lp
     - met
     - -13.4071 dB (at most -10) at ss_rc_low temp=85 vdd=1.65; 4 values from -14.195 to -13.407
   * - igd_driver
     - sparam
     - ss_rc_low
     - k_hp_ground
     - met
     - 8.4074 (at least 1) at ss_rc_low lgnd=0.3n temp=-40 vdd=1.65; 4 values from 8.4074 to 9.4957
   * - igd_driver
     - sparam
     - ss_rc_low
     - k_lp_ground
     - met
     - 8.97119 (at least 1) at ss_rc_low lgnd=0.3n temp=-40 vdd=1.65; 4 values from 8.9712 to 9.5014
   * - igd_driver
     - sparam
     - ss_rc_low
     - delta_hp_ground
     - met
     - 0.760689 (at most 1) at ss_rc_low lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.76053 to 0.76069
   * - igd_driver
     - sparam
     - ss_rc_low
     - delta_lp_ground
     - met
     - 0.760689 (at most 1) at ss_rc_low lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.76053 to 0.76069
   * - igd_driver
     - sparam
     - ss_rc_low
     - s22_hp
     - measured
     - -0.74355 dB (no limit) at ss_rc_low temp=-40 vdd=1.35; 4 values from -1.127 to -0.67977
   * - igd_driver
     - sparam
     - ss_rc_low
     - s22_lp
     - measured
     - -0.698743 dB (no limit) at ss_rc_low temp=-40 vdd=1.35; 4 values from -1.1082 to -0.60915
   * - igd_driver
     - sparam
     - ff_rc_high
     - gain_hp
     - met
     - 17.9819 dB (at least 14) at ff_rc_high temp=85 vdd=1.35; 4 values from 17.982 to 26.492
   * - igd_driver
     - sparam
     - ff_rc_high
     - gain_lp
     - met
     - 17.2303 dB (at least 14) at ff_rc_high temp=85 vdd=1.35; 4 values from 17.23 to 25.741
   * - igd_driver
     - sparam
     - ff_rc_high
     - flat_hp
     - met
     - 2.59786 dB (at most 3) at ff_rc_high temp=-40 vdd=1.65; 4 values from 2.3667 to 2.5979
   * - igd_driver
     - sparam
     - ff_rc_high
     - flat_lp
     - met
     - 2.19222 dB (at most 3) at ff_rc_high temp=-40 vdd=1.65; 4 values from 1.9499 to 2.1922
   * - igd_driver
     - sparam
     - ff_rc_high
     - k_hp
     - met
     - 9.59514 (at least 1) at ff_rc_high temp=-40 vdd=1.65; 4 values from 9.5951 to 27.451
   * - igd_driver
     - sparam
     - ff_rc_high
     - k_lp
     - met
     - 9.73448 (at least 1) at ff_rc_high temp=-40 vdd=1.65; 4 values from 9.7345 to 28.565
   * - igd_driver
     - sparam
     - ff_rc_high
     - delta_hp
     - met
     - 0.759696 (at most 1) at ff_rc_high temp=-40 vdd=1.35; 4 values from 0.75958 to 0.7597
   * - igd_driver
     - sparam
     - ff_rc_high
     - delta_lp
     - met
     - 0.759696 (at most 1) at ff_rc_high temp=-40 vdd=1.35; 4 values from 0.75958 to 0.7597
   * - igd_driver
     - sparam
     - ff_rc_high
     - s11_hp
     - met
     - -11.3566 dB (at most -10) at ff_rc_high temp=85 vdd=1.65; 4 values from -11.898 to -11.357
   * - igd_driver
     - sparam
     - ff_rc_high
     - s11_lp
     - met
     - -11.3583 dB (at most -10) at ff_rc_high temp=85 vdd=1.65; 4 values from -11.894 to -11.358
   * - igd_driver
     - sparam
     - ff_rc_high
     - k_hp_ground
     - met
     - 4.17804 (at least 1) at ff_rc_high lgnd=0.3n temp=-40 vdd=1.65; 4 values from 4.178 to 6.1549
   * - igd_driver
     - sparam
     - ff_rc_high
     - k_lp_ground
     - met
     - 4.2804 (at least 1) at ff_rc_high lgnd=0.3n temp=-40 vdd=1.65; 4 values from 4.2804 to 6.1524
   * - igd_driver
     - sparam
     - ff_rc_high
     - delta_hp_ground
     - met
     - 0.759491 (at most 1) at ff_rc_high lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.75938 to 0.75949
   * - igd_driver
     - sparam
     - ff_rc_high
     - delta_lp_ground
     - met
     - 0.759491 (at most 1) at ff_rc_high lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.75938 to 0.75949
   * - igd_driver
     - sparam
     - ff_rc_high
     - s22_hp
     - measured
     - -0.850459 dB (no limit) at ff_rc_high temp=-40 vdd=1.35; 4 values from -1.1424 to -0.85046
   * - igd_driver
     - sparam
     - ff_rc_high
     - s22_lp
     - measured
     - -0.779349 dB (no limit) at ff_rc_high temp=-40 vdd=1.35; 4 values from -1.0781 to -0.77935
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - gain_hp
     - met
     - 16.7301 dB (at least 14) at ss_hot_high_supply temp=85 vdd=1.35; 4 values from 16.73 to 22.579
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - gain_lp
     - met
     - 15.9377 dB (at least 14) at ss_hot_high_supply temp=85 vdd=1.35; 4 values from 15.938 to 21.847
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - flat_hp
     - met
     - 2.81578 dB (at most 3) at ss_hot_high_supply temp=-40 vdd=1.35; 4 values from 2.5192 to 2.8158
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - flat_lp
     - met
     - 2.2458 dB (at most 3) at ss_hot_high_supply temp=-40 vdd=1.35; 4 values from 1.9537 to 2.2458
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - k_hp
     - met
     - 10.7917 (at least 1) at ss_hot_high_supply temp=-40 vdd=1.65; 4 values from 10.792 to 26.029
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - k_lp
     - met
     - 11.0926 (at least 1) at ss_hot_high_supply temp=-40 vdd=1.65; 4 values from 11.093 to 27.297
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - delta_hp
     - met
     - 0.759708 (at most 1) at ss_hot_high_supply temp=-40 vdd=1.35; 4 values from 0.75959 to 0.75971
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - delta_lp
     - met
     - 0.759708 (at most 1) at ss_hot_high_supply temp=-40 vdd=1.35; 4 values from 0.75959 to 0.75971
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - s11_hp
     - met
     - -11.5523 dB (at most -10) at ss_hot_high_supply temp=85 vdd=1.65; 4 values from -12.088 to -11.552
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - s11_lp
     - met
     - -11.5735 dB (at most -10) at ss_hot_high_supply temp=85 vdd=1.65; 4 values from -12.107 to -11.573
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - k_hp_ground
     - met
     - 4.82342 (at least 1) at ss_hot_high_supply lgnd=0.3n temp=-40 vdd=1.65; 4 values from 4.8234 to 5.7979
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - k_lp_ground
     - met
     - 4.99722 (at least 1) at ss_hot_high_supply lgnd=0.3n temp=-40 vdd=1.65; 4 values from 4.9972 to 5.9373
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - delta_hp_ground
     - met
     - 0.759509 (at most 1) at ss_hot_high_supply lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.75939 to 0.75951
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - delta_lp_ground
     - met
     - 0.759509 (at most 1) at ss_hot_high_supply lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.75939 to 0.75951
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - s22_hp
     - measured
     - -0.69385 dB (no limit) at ss_hot_high_supply temp=-40 vdd=1.35; 4 values from -0.96444 to -0.67713
   * - igd_driver
     - sparam
     - ss_hot_high_supply
     - s22_lp
     - measured
     - -0.627817 dB (no limit) at ss_hot_high_supply temp=-40 vdd=1.35; 4 values from -0.92682 to -0.57683
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - gain_hp
     - met
     - 15.3486 dB (at least 14) at ff_hot_low_supply temp=85 vdd=1.35; 4 values from 15.349 to 23.856
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - gain_lp
     - met
     - 14.511 dB (at least 14) at ff_hot_low_supply temp=85 vdd=1.35; 4 values from 14.511 to 22.995
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - flat_hp
     - met
     - 2.47754 dB (at most 3) at ff_hot_low_supply temp=-40 vdd=1.65; 4 values from 2.3868 to 2.4775
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - flat_lp
     - met
     - 2.72191 dB (at most 3) at ff_hot_low_supply temp=-40 vdd=1.65; 4 values from 2.5907 to 2.7219
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - k_hp
     - met
     - 18.2244 (at least 1) at ff_hot_low_supply temp=-40 vdd=1.65; 4 values from 18.224 to 58.623
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - k_lp
     - met
     - 18.0481 (at least 1) at ff_hot_low_supply temp=-40 vdd=1.65; 4 values from 18.048 to 59.355
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - delta_hp
     - met
     - 0.760826 (at most 1) at ff_hot_low_supply temp=-40 vdd=1.35; 4 values from 0.76068 to 0.76083
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - delta_lp
     - met
     - 0.760826 (at most 1) at ff_hot_low_supply temp=-40 vdd=1.35; 4 values from 0.76067 to 0.76083
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - s11_hp
     - met
     - -13.2681 dB (at most -10) at ff_hot_low_supply temp=85 vdd=1.65; 4 values from -14.202 to -13.268
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - s11_lp
     - met
     - -13.2311 dB (at most -10) at ff_hot_low_supply temp=85 vdd=1.65; 4 values from -14.156 to -13.231
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - k_hp_ground
     - met
     - 6.54531 (at least 1) at ff_hot_low_supply lgnd=0.3n temp=-40 vdd=1.65; 4 values from 6.5453 to 9.6679
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - k_lp_ground
     - met
     - 6.89826 (at least 1) at ff_hot_low_supply lgnd=0.3n temp=-40 vdd=1.65; 4 values from 6.8983 to 9.6693
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - delta_hp_ground
     - met
     - 0.760665 (at most 1) at ff_hot_low_supply lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.76052 to 0.76067
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - delta_lp_ground
     - met
     - 0.760665 (at most 1) at ff_hot_low_supply lgnd=0.3n temp=-40 vdd=1.35; 4 values from 0.76052 to 0.76067
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - s22_hp
     - measured
     - -0.913211 dB (no limit) at ff_hot_low_supply temp=-40 vdd=1.35; 4 values from -1.3027 to -0.91075
   * - igd_driver
     - sparam
     - ff_hot_low_supply
     - s22_lp
     - measured
     - -0.853342 dB (no limit) at ff_hot_low_supply temp=-40 vdd=1.35; 4 values from -1.2674 to -0.82348
   * - igd_enable
     - function
     - ss_rc_low
     - function_tt
     - met
     - 16.8552 dBm (at least 14) at ss_rc_low
   * - igd_enable
     - function
     - ss_rc_low
     - function
     - met
     - 16.8552 dBm (at least 14) at ss_rc_low
   * - igd_enable
     - function
     - ss_rc_low
     - startup
     - met
     - 5.5634e-09 dB (at most 0.1) at ss_rc_low
   * - igd_enable
     - function
     - ss_rc_low
     - spur_function
     - met
     - -91.1706 dBc (at most -40) at ss_rc_low
   * - igd_enable
     - function
     - ss_rc_low
     - turn_on
     - measured
     - 20 ns (no limit) at ss_rc_low
   * - igd_enable
     - function
     - ff_rc_high
     - function_tt
     - met
     - 19.7077 dBm (at least 14) at ff_rc_high
   * - igd_enable
     - function
     - ff_rc_high
     - function
     - met
     - 19.7077 dBm (at least 14) at ff_rc_high
   * - igd_enable
     - function
     - ff_rc_high
     - startup
     - met
     - 1.50926e-08 dB (at most 0.1) at ff_rc_high
   * - igd_enable
     - function
     - ff_rc_high
     - spur_function
     - met
     - -94.3498 dBc (at most -40) at ff_rc_high
   * - igd_enable
     - function
     - ff_rc_high
     - turn_on
     - measured
     - 15 ns (no limit) at ff_rc_high
   * - igd_enable
     - function
     - ss_hot_high_supply
     - function_tt
     - met
     - 18.7129 dBm (at least 14) at ss_hot_high_supply
   * - igd_enable
     - function
     - ss_hot_high_supply
     - function
     - met
     - 18.7129 dBm (at least 14) at ss_hot_high_supply
   * - igd_enable
     - function
     - ss_hot_high_supply
     - startup
     - met
     - 8.05766e-06 dB (at most 0.1) at ss_hot_high_supply
   * - igd_enable
     - function
     - ss_hot_high_supply
     - spur_function
     - met
     - -88.0309 dBc (at most -40) at ss_hot_high_supply
   * - igd_enable
     - function
     - ss_hot_high_supply
     - turn_on
     - measured
     - 18.75 ns (no limit) at ss_hot_high_supply
   * - igd_enable
     - function
     - ff_hot_low_supply
     - function_tt
     - met
     - 16.4496 dBm (at least 14) at ff_hot_low_supply
   * - igd_enable
     - function
     - ff_hot_low_supply
     - function
     - met
     - 16.4496 dBm (at least 14) at ff_hot_low_supply
   * - igd_enable
     - function
     - ff_hot_low_supply
     - startup
     - met
     - 1.57643e-08 dB (at most 0.1) at ff_hot_low_supply
   * - igd_enable
     - function
     - ff_hot_low_supply
     - spur_function
     - met
     - -90.0209 dBc (at most -40) at ff_hot_low_supply
   * - igd_enable
     - function
     - ff_hot_low_supply
     - turn_on
     - measured
     - 16.6667 ns (no limit) at ff_hot_low_supply
   * - T3 trap and feed
     - cmz
     - ss_rc_low
     - zcm_hp
     - met
     - 5.150969 ohm (at most 6.5) at ss_rc_low
   * - T3 trap and feed
     - cmz
     - ss_rc_low
     - zcm_lp
     - met
     - 5.150641 ohm (at most 6.5) at ss_rc_low
   * - T3 trap and feed
     - cmz
     - ff_rc_high
     - zcm_hp
     - met
     - 4.778301 ohm (at most 6.5) at ff_rc_high
   * - T3 trap and feed
     - cmz
     - ff_rc_high
     - zcm_lp
     - met
     - 4.784906 ohm (at most 6.5) at ff_rc_high
   * - T3 trap and feed
     - cmz
     - ss_hot_high_supply
     - zcm_hp
     - met
     - 4.590956 ohm (at most 6.5) at ss_hot_high_supply
   * - T3 trap and feed
     - cmz
     - ss_hot_high_supply
     - zcm_lp
     - met
     - 4.592596 ohm (at most 6.5) at ss_hot_high_supply
   * - T3 trap and feed
     - cmz
     - ff_hot_low_supply
     - zcm_hp
     - met
     - 4.81518 ohm (at most 6.5) at ff_hot_low_supply
   * - T3 trap and feed
     - cmz
     - ff_hot_low_supply
     - zcm_lp
     - met
     - 4.815986 ohm (at most 6.5) at ff_hot_low_supply

2 of 96 judged rows missed or failed.
