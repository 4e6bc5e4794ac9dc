.. Written by post/results_table.py from /work/runs/ci_ff82848/integrator1/spec/values.csv, not by hand.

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
