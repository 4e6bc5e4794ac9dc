.. Written by post/datasheet_tables.py from the run of commit 4c9373e on 24 December 2026, not by hand.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR, worst tone of the set (dB)
     - 82.26
     - 82.58
     - 82.25
   * - Worst tone (Hz)
     - 5187.5
     - 1000.0
     - 5187.5
   * - Worst tone without thermal noise (dB)
     - 85.23
     - 83.55
     - 84.34
   * - Worst tone without step error (dB)
     - 82.22
     - 83.54
     - 81.90
   * - Dynamic range (dB)
     - 88.79
     - 88.03
     - 88.55
   * - X1 RMS error against the transistors, replayed (%)
     - 0.052
     - 0.098
     - 0.058
   * - X1 RMS error, free-running, gates nothing (%)
     - 0.05
     - 1.11
     - 12.45
   * - X1 peak of the model, 65536 clocks (%)
     - 25.4
     - 26.6
     - 26.5
   * - X1 sampled peak of top_sine, transistors (%)
     - 23.4
     - 23.3
     - 25.6
   * - Thermal noise at the input, per sample (uV RMS)
     - 186.5
     - 163.0
     - 215.0
