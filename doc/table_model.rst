.. Written by post/datasheet_tables.py from /tmp/fresh2/main/build/signoff/modulator/spec, not by hand.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR, worst tone of the set (dB)
     - 77.98
     - 78.88
     - 78.16
   * - Worst tone (Hz)
     - 5187.5
     - 1000.0
     - 5312.5
   * - Worst tone without thermal noise (dB)
     - 79.30
     - 79.16
     - 79.26
   * - Worst tone without step error (dB)
     - 82.16
     - 84.06
     - 80.47
   * - Dynamic range (dB)
     - 87.07
     - 87.92
     - 87.36
   * - X1 RMS error against the transistors, replayed (%)
     - 0.042
     - 0.045
     - 0.029
   * - X1 RMS error, free-running, gates nothing (%)
     - 12.55
     - 0.04
     - 4.75
   * - X1 peak of the model, 65536 clocks (%)
     - 26.1
     - 25.3
     - 25.6
   * - X1 sampled peak of top_sine, transistors (%)
     - 23.4
     - 23.3
     - 25.6
   * - Thermal noise at the input, per sample (uV RMS)
     - 248.8
     - 208.7
     - 302.7
