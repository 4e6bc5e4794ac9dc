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
   * - integrator1_slew
     - at least 5
     - V/us
     - 11.4885
     - 9.21165
     - 8.81531
     -
     - layout
   * - integrator1_slew_off_side
     - at most 10
     - %
     - 9.68912
     - 9.40618
     - 8.46005
     -
     - layout
