.. Written by post/datasheet_tables.py from the run of commit ff82848 on 23 December 2026, not by hand.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR, worst tone of the set (dB)
     - 81.78
     - 81.50
     - 81.56
   * - Worst tone (Hz)
     - 1000.0
     - 1000.0
     - 5187.5
   * - Worst tone without thermal noise (dB)
     - 82.53
     - 83.55
     - 84.34
   * - Worst tone without step error (dB)
     - 83.76
     - 84.06
     - 80.56
   * - Dynamic range (dB)
     - 88.22
     - 88.12
     - 86.94
   * - X1 RMS error against the transistors, replayed (%)
     - 0.052
     - 0.098
     - 0.058
   * - X1 RMS error, free-running, gates nothing (%)
     - 0.05
     - 1.11
     - 12.45
   * - X1 peak of the model, 65536 clocks (%)
     - 25.9
     - 26.8
     - 26.0
   * - X1 sampled peak of top_sine, transistors (%)
     - 23.4
     - 23.3
     - 25.6
   * - Thermal noise at the input, per sample (uV RMS)
     - 248.8
     - 208.7
     - 302.7
