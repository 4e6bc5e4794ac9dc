.. Written by post/results_table.py from the run of commit 4c9373e on 24 December 2026, not by hand.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Mismatch, worst
     - Source
   * - top_sndr
     - at least 70
     - dB
     - 83.69
     -
     -
     -
     - extracted integ1_sc and ota
   * - sndr
     - at least 80
     - dB
     - 82.2588
     - 82.5762
     - 82.2544
     -
     - model
   * - dr
     - at least 88 (stretch)
     - dB
     - 88.7919
     - 88.0253
     - 88.5512
     -
     - model
   * - model_agreement
     - at most 10
     - %
     - 0.052
     - 0.0983
     - 0.0581
     -
     - model
   * - int1_swing
     - at most 35
     - %
     - 23.3917
     - 23.3219
     - 25.5584
     -
     - extracted integ1_sc and ota
   * - top_gain_error
     - at most 1
     - %
     - 0.0179
     - 0.0034
     - 0.0074
     -
     - extracted integ1_sc and ota
   * - power
     - at most 300
     - uW
     - 161.785
     -
     -
     -
     - extracted integ1_sc and ota
   * - ota1_gain
     - at least 60
     - dB
     - 71.8905
     - 72.6973
     - 66.1923
     -
     - extracted integ1_sc and ota
   * - ota1_gain_mismatch
     - at least 60
     - dB
     -
     -
     -
     - 71.8025 (10 samples)
     - extracted integ1_sc and ota
   * - ota1_pm
     - at least 60
     - deg
     - 94.9705
     - 96.0588
     - 93.6756
     -
     - extracted integ1_sc and ota
   * - ota1_cm_pm
     - at least 45
     - deg
     - 68.5588
     - 68.8624
     - 67.653
     -
     - extracted integ1_sc and ota
   * - ota1_slew
     - at least 5
     - V/us
     - 11.1922
     - 9.27187
     - 7.92861
     -
     - extracted integ1_sc and ota
   * - ota2_pm
     - at least 60
     - deg
     - 87.4986
     - 86.4696
     - 88.3377
     -
     - extracted ota
   * - ota2_cm_pm
     - at least 45
     - deg
     - 67.6087
     - 66.876
     - 67.6979
     -
     - extracted ota
   * - switch_sfdr
     - at least 90
     - dB
     - 117.63
     - 132.24
     - 111.56
     -
     - schematic
   * - switch_sfdr_mismatch
     - at least 90
     - dB
     -
     -
     -
     - 118.67 (3 samples)
     - schematic
   * - bias_startup
     - at most 10
     - us
     - 0.870953
     - 1.26511
     - 0.49196
     -
     - schematic
   * - logic_bench
     - at most 0
     -
     - 0.0
     -
     -
     -
     - RTL in Icarus
   * - logic_reset
     - at most 0
     -
     - 0.0
     -
     -
     -
     - RTL in Icarus
   * - flow_violations
     - at most 0
     -
     - 0.0
     -
     -
     -
     - OpenROAD flow
   * - flow_slack_slow
     - at least 0
     - ns
     - 0.8628
     -
     -
     -
     - OpenROAD flow
   * - flow_slack_fast
     - at least 0
     - ns
     - 0.0925
     -
     -
     -
     - OpenROAD flow
   * - ota_tail_headroom
     - at least 0.1
     - V
     - 0.701619
     - 0.4636
     - 0.951131
     -
     - extracted ota
   * - dac_switch_ron
     - at most 2000
     - ohm
     - 917.965
     - 995.953
     - 889.649
     -
     - extracted integ1_sc
   * - int2_track_ron
     - at most 19000
     - ohm
     - 5111.37
     - 9845.46
     - 2280.28
     -
     - extracted integ1_sc
   * - resonator_g
     - at least 0.0004 and at most 0.0006
     -
     - 0.000493354
     - 0.000554756
     - 0.000435931
     -
     - extracted integ1_sc and ota
   * - int1_vg_min
     - at least -0.05
     - V
     - 0.0783333
     - 0.114447
     - 0.0641377
     -
     - extracted integ1_sc and ota
   * - int1_settling
     - at most 0.1
     - %
     - 0.0348781
     - 0.04162
     - 0.0357593
     -
     - extracted integ1_sc and ota
   * - ota1_slew_off_side
     - at most 10
     - %
     - 9.94255
     - 9.42603
     - 9.44209
     -
     - extracted integ1_sc and ota
   * - int1_reset_step
     - at most 1
     - %
     - 0.153542
     - 0.115587
     - 0.186238
     -
     - extracted integ1_sc and ota
   * - ota1_noise_share
     - at most 1
     -
     - 1.75326
     - 1.61324
     - 1.81682
     -
     - extracted integ1_sc and ota
   * - comparator_decision
     - at least 1
     -
     - 1.0
     - 1.0
     - 1.0
     -
     - schematic
   * - comparator_margin
     - at least 1
     - ns
     - 6.6393
     - 8.242
     - 5.6572
     -
     - schematic
   * - clock_gap
     - at least 4
     - ns
     - 5.518514
     - 6.90662
     - 4.720671
     -
     - schematic
   * - clock_gap_max
     - at most 8
     - ns
     - 5.543276
     - 6.938507
     - 4.745108
     -
     - schematic
   * - clock_delay_ph1
     - at least 1.5
     - ns
     - 2.096228
     - 2.727663
     - 1.70402
     -
     - schematic
   * - clock_delay_ph1_max
     - at most 3
     - ns
     - 2.138707
     - 2.78476
     - 1.756998
     -
     - schematic
   * - clock_delay_ph2
     - at least 1.5
     - ns
     - 2.1248
     - 2.761221
     - 1.725989
     -
     - schematic
   * - clock_delay_ph2_max
     - at most 3
     - ns
     - 2.155221
     - 2.805338
     - 1.765619
     -
     - schematic
