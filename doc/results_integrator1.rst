.. Written by post/results_table.py from the run of commit ff82848 on 23 December 2026, not by hand.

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
     - 22.4916
     - 13.2965
     - 35.2601
     -
     - layout
