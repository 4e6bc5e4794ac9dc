.. Written by post/datasheet_tables.py from the run of commit ff82848 on 23 December 2026, not by hand.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ph1, across Cs1 (uV RMS)
     - 83.8
     - 75.0
     - 95.5
   * - ph2, X1 referred to the input (uV RMS)
     - 234.2
     - 194.7
     - 287.3
   * - Both phases, at the input (uV RMS)
     - 248.8
     - 208.7
     - 302.7
   * - OTA share, of 4kT/Cs1 (budget 0.5)
     - 3.41
     - 2.87
     - 4.03
