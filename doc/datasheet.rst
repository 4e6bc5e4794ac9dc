=============================================================================
quofeed_modulator datasheet
=============================================================================

1 Design
========

quofeed_modulator is a second-order, single-bit, discrete-time delta-sigma
modulator for the audio front end of a hearing aid on SKY130. It samples a
differential input at 4.096 MHz and delivers a bitstream whose 16 kHz band
(OSR 128) carries the input. The loop is a feedforward loop with input
feedforward, so both integrators carry only shaped quantization error. A
passive switched-capacitor adder sums the input and the two integrator
outputs, with weights 1 : 14 : 14, ahead of a dynamic latch comparator. A
small resonator capacitor feeds the second integrator's output back into the
first (g near 5e-4), which moves the noise transfer function's zeros to about
10 kHz. The loop follows these equations, with every voltage normalised to the
reference (1.0 V differential full scale):

.. code-block:: text

   X1[n+1] = X1[n] + a1 (U[n] - V[n]) - g X2[n]     a1 = 1/7
   X2[n+1] = X2[n] + a2 X1[n]                       a2 = 1/2
   V[n]    = sign(U[n] + 14 X1[n] + 14 X2[n])

The circuits are hand-written SPICE on the kit's 1.8 V devices and
cap_mim_m3_1. The first integrator (its OTA and its capacitor and switch cell)
is drawn in Magic and simulated extracted. A synthesisable controller holds
the loop in reset for 64 clocks after reset and after enable, retimes the
bitstream on the rising clock edge, and resets the loop for 4 clocks when it
holds one value for 128 clocks (overload), which it reports in a sticky flag.
The reference, its common mode and the master clock come from outside, and
the bias is generated inside. The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Function
   * - bias_gen
     - constant-gm bias with start-up, OTA reference currents, vcmi
   * - ota
     - two-stage Miller OTA, class-AB output, switched-capacitor CMFB
   * - integ1_sc
     - Cs1 (4 units) and Ci1 (28 units) of 250 fF, Cg, DAC and switches
   * - integ2_sc
     - Cs2 (1 unit) and Ci2 (2 units), switches
   * - boot_switch
     - bootstrapped NMOS input sampling switch, one per side
   * - adder
     - passive switched-capacitor adder, unit 20 fF
   * - comparator
     - regenerative latch with NAND SR latch
   * - clock_gen
     - non-overlapping phases ph1, ph1d, ph2, ph2d and phc
   * - dsm2_ctrl
     - reset hold, output retiming and overload recovery (SystemVerilog)

2 Pins
======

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

The controller dsm2_ctrl sits between the chip and dsm2. Its pins are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - master clock, the same as dsm2's
   * - reset
     - input
     - chip reset, high, asynchronous
   * - en
     - input
     - enable, low holds dsm_rst high and the run counter cleared
   * - bit_in
     - input
     - dsm2's dout
   * - dsm_rst
     - output
     - to dsm2's rst, high for 64 clocks after reset and after en rises, and
       for 4 clocks after 128 equal decisions
   * - dout
     - output
     - bit_in retimed on the rising edge of clk
   * - overload
     - output
     - sticky overload flag, cleared by reset

3 Operating conditions
======================

The modulator is specified over the conditions below. Full scale and dBFS
refer to the reference, and the largest input that the loop handles is about
-1 dBFS. Above -0.5 dBFS the loop overloads, which the controller clears.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply vdd
     - 1.7 to 1.9 V
   * - Temperature
     - 0 to 70 C
   * - Reference vrefp, vrefn
     - 1.4 V and 0.4 V, 20 ohm source
   * - Common mode vcm, input common mode
     - 0.9 V
   * - Input, differential peak
     - up to 0.89 V (-1 dBFS), 200 ohm source a side
   * - Clock
     - 4.096 MHz, 50 % duty, 1 ns edges

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, resistors
and capacitors high) and ff_hot (ff, 1.9 V, 70 C, resistors and capacitors
low). The five crossings of supply, temperature and process that the ranges
allow were run once outside CI, and every block met its rows there.

4 Results
=========

The tables below give every row of the sign-off from the CI run of
24 December 2026 on a fresh clone of commit 4c9373e (3222 s of wall time on
8 cores that other runs shared). integrator1 ended in SIGNOFF PASS and the
modulator in SIGNOFF OPEN, with ota1_noise_share its only open row
(section 8). The tables
were written by post/results_table.py from that run's
spec/values.csv (make datasheet) and are included here unchanged. The Source
column names the leaves that a transistor row's bench simulated extracted;
the other cells of those benches are schematics with estimated wire loads.
Rows of the model come from the SystemVerilog model with its parameters taken
at the same corner from the block benches on the extracted leaves, and its
thermal noise is an estimate from .noise. The model takes the first
integrator's step error as the step that Ci1 keeps from one ph2 to the next
(design notes, section 1.11), and OTA1's noise through Cs1 and through Cp
apart (section 6). The dr row, a stretch row, is met at every corner.

.. include:: results_modulator.rst

The drawn first integrator is judged as one cell in its own configuration,
with DRC in KLayout and Magic, LVS and capacitance-only extraction, and its
slew bench on the extracted cell:

.. include:: results_integrator1.rst

The model bench of that run gave the figures below at each corner. Each tone's
SNDR is in the run's log, and the worst tone is the one that the sndr row
reads. The model's X1 peak over 65536 clocks is printed beside the transistor
swing of top_sine, because a 768-clock record can miss the peak.

.. include:: table_model.rst

5 Power
=======

The supply power at tt is 161.8 uW with a -3 dBFS tone (top_sine), and
121.0 uW at ss_cold and 233.0 uW at ff_hot. The reference supplies
1.69 uW more at tt. The table below gives each block's share at tt, each
taken in its own bench of the same run, so with that bench's load and without
the other blocks, and the shares need not add exactly to the whole.

.. include:: table_power.rst

The controller's power is OpenSTA's estimate in the flow's final report of
the same run, at the flow's default switching activity: 6.8 uW at the slow
and 9.0 uW at the fast library corner. It is not in the supply figure above.

6 Noise
=======

ngspice has no periodic noise analysis, and its devices are silent in
transient, so the thermal noise is an estimate. int1_noise holds integrator1
in each phase as a DC state, integrates its .noise from 100 kHz to 100 GHz,
and takes the variance that the opening switch freezes across Cs1, at the end
of ph1 and at the end of ph2, when the top plate is on the virtual ground and
the charge that stays on Ci1 is set. The ph2 part is split into the switches'
kT/C and OTA1's noise through Cs1. OTA1's noise held on Cp (the pair's gate
and the virtual-ground wiring) returns in the next clock and leaves a first
difference, which the model applies apart, with Cp/Cs1 from the same bench.
A 4112-clock transient of integrator1 with a seeded source at OTA1's input
read the Cs1 term within 0.08 dB of this estimate (design notes, section
1.14). The figures of the run are given below, with OTA1's share as a
fraction of 4kT/Cs1, against the limit of 1.0 of its own row and its budget
of 0.5.

.. include:: table_noise.rst

OTA1's share is 1.6 to 1.8, over its row's limit, so the row stands in
signoff/pending. OTA1's first-stage loads give 41 % of the ph2 noise, its
input pair and Miller resistors 20 % each and its output stage 14 % (design
notes, section 1.15). A redesign that read a share of 0.87 missed the SNDR at
ss_cold and the slew at ff_hot and was not adopted. Thermal noise alone puts
the model's in-band noise at -88.8 dBFS at tt, -88.0 dBFS at ss_cold and
-88.6 dBFS at ff_hot (the dr row).

7 Typical curves
================

The spectrum below is the bitstream of the 4096-clock transistor record at tt
with a -3 dBFS tone at 3 kHz, from the same CI run, with both leaves of the
first integrator extracted and the controller acting. The in-band noise rises
at 40 dB a decade, as a second-order loop gives.

.. image:: figures/spectrum_tt.png

The model's SNDR against the level of a 1062.5 Hz tone and against the
frequency of a -3 dBFS tone is shown below for each corner
(post/model_sweeps.py, what make sweeps runs, on the model bench folders of
the same CI run, with the .noise estimate of thermal noise; design notes,
section 3.2).

.. image:: figures/sndr_amplitude.png

.. image:: figures/sndr_frequency.png

OTA1's loop gain in the integration phase, under its integrator load, with
both leaves extracted, is shown below for the three corners of the CI run.

.. image:: figures/ota1_loop_gain.png

The first integrator's differential output over the 768-clock top_sine record
at tt is shown below. The dots are the state sampled at the end of ph1, which
the swing limit judges, and the grey trace holds the few nanoseconds of each
DAC step.

.. image:: figures/x1_tt.png

The drawn first integrator is shown below (make layout_figure), with the OTA
on the left and the capacitor arrays and switches on the right.

.. image:: figures/integrator1_layout.png

8 Open items
============

The rows and targets below are not met. signoff/pending lists them with
their reasons, and CI prints that list. The first keeps the modulator's
sign-off at SIGNOFF OPEN, and the others are targets that no row judges.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - State
   * - ota1_noise_share
     - 1.75, 1.61 and 1.82 at tt, ss_cold and ff_hot against 1.0, after four
       recorded attempts (design notes, section 1.15)
   * - OTA1 noise budget
     - OTA1's share of the sampled noise is 1.6 to 1.8 times 4kT/Cs1 against
       a budget of 0.5 (section 6)
   * - slew follows the tail
     - with OTA1's reference current halved ota1_slew reads 0.47 and 0.49 of
       its slew at tt and ss_cold but 0.75 at ff_hot, where the DAC kick
       steers the pair for only 2 to 4 ns (design notes, section 1.12)
