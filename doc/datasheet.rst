=============================================================================
quofeed_modulator datasheet
=============================================================================

1 Description
=============

quofeed_modulator is a second-order, single-bit, discrete-time delta-sigma
modulator for audio front ends on SKY130. It samples a differential input at
4.096 MHz and delivers a bitstream whose 16 kHz band (OSR 128) carries the
input. The loop is of the feedforward kind, with the input fed forward too, so
both integrators carry only shaped quantization error. A passive
switched-capacitor adder sums the input and the two integrator outputs ahead
of a dynamic comparator. The circuits use the kit's 1.8 V devices and
cap_mim_m3_1. The reference, its common mode and the master clock come from
outside, and the bias is generated inside. A small resonator capacitor feeds
the second integrator's output back into the first, which moves the noise
transfer function's zeros to about 10 kHz.

Every figure in this datasheet is from transistor-level simulation. The first
integrator's OTA and capacitor cell are simulated extracted from their
layout, OTA2 included, and the other cells are schematics with estimated wire
loads. No figure is taken from the model, which is not built yet.

2 Ports
=======

The ports of the top cell dsm2 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 12 33 40

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V, 0 V
     -
   * - vinp, vinn
     - input
     - 0.9 V common mode, 1.0 V differential peak at full scale
     - signal input
   * - vrefp, vrefn
     - input
     - 1.4 V, 0.4 V
     - DAC reference
   * - vcm
     - input
     - 0.9 V
     - signal and OTA output common mode
   * - clk
     - input
     - 4.096 MHz, 50 % duty
     - master clock
   * - en
     - input
     - high to enable
     - low turns every static current off
   * - rst
     - input
     - high to reset
     - clears both integrators and the output latch
   * - dout
     - output
     - CMOS
     - bitstream, 1 for a positive input

3 Performance
=============

The table below gives the figures of the sign-off run
``signoff run signoff/modulator.toml`` of 23 December 2026 (CI run on a fresh
clone of commit 9eb651c). Every bench that uses the first integrator's OTA or
its capacitor cell simulates both extracted from their layout, OTA2 included.
The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, high R and C) and
ff_hot (ff, 1.9 V, 70 C, low R and C).

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 14 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - SNDR, 4096 clocks, -3 dBFS at 3 kHz (dB)
     - at least 70
     - 84.1
     - (not run)
     - (not run)
   * - Supply power, -3 dBFS tone (uW)
     - at most 300 at tt
     - 161.6
     - 120.9
     - 233.2
   * - Gain error from a sinc3-filtered sine fit (%)
     - at most 1
     - 0.016
     - 0.006
     - 0.006
   * - First-integrator swing, sampled, share of the reference (%)
     - at most 35
     - 23.2
     - 23.9
     - 26.9
   * - First-integrator waveform peak, share of the reference (%)
     - (printed only)
     - 37.3
     - 34.5
     - 43.0
   * - X1 step error left by a linear fit in U and V, RMS (uV)
     - (printed only)
     - 19.8
     - 21.8
     - 22.5
   * - In-band H3 and H5, same record (dBc)
     - (printed only)
     - -94.0, -87.5
     - (not run)
     - (not run)
   * - Input switch SFDR, 5 kHz at -1 dBFS (dB)
     - at least 90
     - 117.6
     - 132.2
     - 111.6
   * - OTA1 DC gain (dB)
     - at least 60
     - 71.9
     - 72.7
     - 66.2
   * - OTA1 phase margin, differential and common mode (deg)
     - at least 60 and 45
     - 95.0, 68.6
     - 96.1, 68.9
     - 93.7, 67.7
   * - OTA1 slew rate (V/us)
     - at least 5
     - 23.0
     - 13.1
     - 35.3
   * - Resonator coefficient g
     - 4e-4 to 6e-4
     - 4.93e-4
     - 5.55e-4
     - 4.36e-4
   * - First-integrator step error, end of ph1 (%)
     - at most 0.1
     - 0.011
     - 0.014
     - 0.022
   * - Bias start-up (us)
     - at most 10
     - 0.87
     - 1.27
     - 0.49

The top-level record runs at tt only, and the SNDR limit of 80 dB over the
corners is to be held by the model. The README's table gives every row of the
run, own rows and mismatch samples included.

4 Typical curves
================

The spectrum below is the bitstream of a 4096-clock transistor record at tt
with a -3 dBFS tone at 3 kHz (bin 3), after 64 clocks of settling, from the
same run. The in-band noise rises at 40 dB a decade, as a second-order loop
gives, and no harmonic stands above the noise in its bins.

.. image:: figures/spectrum_tt.png

The first integrator's differential output over the 768-clock top_sine record
at tt is shown below. The dots are the state sampled at the end of ph1, which
is what the swing limit judges. The grey trace includes the few nanoseconds of
each DAC step, when the OTA output moves far beyond the sampled state.

.. image:: figures/x1_tt.png

The drawn first integrator is shown below (``make layout_figure``, KLayout),
with the OTA on the left and the capacitor arrays and switches on the right.

.. image:: figures/integrator1_layout.png

5 Limitations
=============

The model rows (SNDR over corners, dynamic range, agreement of the model with
the transistors) and the control logic with its flow are not built yet.
``signoff/pending`` lists each of them, with the other open items.
