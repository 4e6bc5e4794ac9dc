.. Written by post/datasheet_tables.py from the run of commit 4c9373e on 24 December 2026, not by hand.

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Power at tt (uW)
   * - OTA1, quiescent (ota_op)
     - 98.6
   * - OTA2, quiescent (ota_op)
     - 36.3
   * - clock_gen with its loads (clock_gen)
     - 33.4
   * - comparator (comparator)
     - 0.77
   * - boot_switch, both (switch_sfdr)
     - 1.27
   * - Whole modulator, -3 dBFS tone (top_sine)
     - 161.8
