.. Written by post/datasheet_tables.py from the run of commit 4c9373e on 24 December 2026, not by hand.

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
   * - ph2, switches' kT/C at the input (uV RMS)
     - 56.3
     - 52.7
     - 63.5
   * - ph2, OTA through Cs1 at the input (uV RMS)
     - 156.9
     - 134.8
     - 181.9
   * - ph2, OTA through Cp, first difference (uV RMS)
     - 32.0
     - 24.6
     - 41.6
   * - Both phases, at the input (uV RMS)
     - 186.5
     - 163.0
     - 215.0
   * - OTA share of 4kT/Cs1, estimate (limit 1.0)
     - 1.75
     - 1.61
     - 1.82
