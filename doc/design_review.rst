=============================================================================
Design review of the modulator plan
=============================================================================

1 Result
========

Findings R1 to R13 come from the review of the plan against the
specification, which worked concrete cases through the loop equations, the
budgets and the timing. No circuit was simulated for it. Each was accepted
and the plan carries its fix. The table gives, for each finding, the failing
case, its severity, the fix and the test or run that covers it. A second
reading of the plan and the specification gave findings S1 to S3.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - At ss, 0 C and 1.7 V a standard PMOS input pair at an input common
       mode of 0.5 V leaves its tail in triode, and standard transmission
       gates near mid-rail do not conduct.
     - Input pair and every gate passing 0.8 to 1.3 V use pfet_01v8_lvt. The
       pair's n-well is tied to its source.
     - Bench ota_op (tail Vds minus Vdsat, own row at least 0.1 V) and bench
       int1_op (on-resistance of each mid-rail switch), both at every corner.
   * - R2
     - high
     - At a DC input of 0.5 the loop sits in a limit cycle, so a 25 uV input
       error moves the 256-clock X1 RMS by 10 to 22 %.
     - The model's first integrator is driven by the transistor run's input
       and decisions, from its X1 and X2 at release, read at the same instant.
     - Row model_agreement on the model bench: 0.052, 0.098 and 0.058 % at
       tt, ss_cold and ff_hot in the CI run of ff82848, with the state steps
       of design notes section 1.11, after 0.042, 0.045 and 0.029 % with the
       earlier read (model bench runs of 23 December 2026, leaves
       extracted). An input shift of +-1e-4 moved the tt figure from 0.074 to
       0.069 and 0.082 %, and Ci1 of 24 units in the model alone read 16.8 %
       on a stored tt record (tests/test_model_agreement.py).
   * - R3
     - high
     - A start-up time taken against the run's own final value reads zero
       for a bias that never starts.
     - startup_us is the time for every OTA reference current to pass half
       its typical value, a fixed threshold. No crossing gives no figure.
     - Bench bias_startup, supply ramps of 1 us and 1 ms and en rising, every
       corner. The planted start-up fault is on the pending list.
   * - R4
     - high
     - The CPU time of the long transistor records was estimated too low,
       so top_spectrum could pass the 30-minute run limit.
     - A 32-clock run of dsm2 at tt and ss_cold sets each bench's minutes.
       Few delay stages, only the needed nodes saved, and top-level options
       chosen on the 4160-clock spectrum itself, because faster trapezoidal
       options made false harmonics. They are now gear, reltol 1e-3, chgtol
       3e-14, trtol 10 and a 5 ns step limit on the extracted top level
       (R18).
     - make rate, recorded in the design notes, with the CPU time of every
       bench from the CI run.
   * - R5
     - high
     - The DAC step on the Cs1 bottom plates kicks X1 for a few nanoseconds,
       so a waveform peak reads far above the 35 % limit.
     - X1 is judged as the integrator state, sampled at the end of ph1. The
       waveform peak is printed beside it.
     - top_sine prints int1_swing_pct and int1_wave_peak_pct. ota1_slew
       applies the real 0.854 V step. The sampler has a known-answer test.
   * - R6
     - medium
     - With Cc of 0.5 pF the OTA's sampled noise is 0.8 of kT/C, and the
       dynamic range falls to 88.0 dB at ff_hot.
     - Cc about 0.9 pF, gm1 about 100 uS, noise budget taken at ff_hot.
     - int1_noise at ff_hot puts OTA1's share at 4.0 times 4kT/Cs1 against
       the budget of 0.5, so the finding stands in the pending list, and the
       model's DR reads 88.22, 88.12 and 86.94 dB at tt, ss_cold and ff_hot
       in the CI run of ff82848 (design notes, sections 1.10 and 3.1).
   * - R7
     - medium
     - The overload counter keeps counting through its own reset, so the loop
       can be reset most of the time after a large input.
     - The run counter is cleared and held while rst is high or en is low.
     - Row logic_bench: tb/tb_dsm2_ctrl.sv around the loop model runs
       overload in both polarities, recovery from -1.2 FS then -0.5 FS and a
       128-clock power-down, and reads 0 failures. The planted fault
       run_counts_in_reset fails five of its checks.
   * - R8
     - medium
     - A sine fit on the raw 768-clock bitstream scatters by 0.7 %, against a
       1 % gain-error limit.
     - Bitstream and stimulus both pass a sinc3 filter of length 32 before
       the fit.
     - tests/test_sinefit.py: under 0.05 % for an ideal-loop bitstream,
       2.00 +/- 0.05 % for a 2 % larger stimulus.
   * - R9
     - medium
     - A 768-clock window can show an X1 peak a quarter below the long
       record's, so a design 3 % over the limit could pass.
     - The row stays on the transistor record. The model's long-record peak
       is printed beside it, and the transistor target is 28 %.
     - The model bench prints its 65536-clock X1 peak (26.1, 25.3 and 25.6 %
       at tt, ss_cold and ff_hot) beside the transistor swing of top_sine.
   * - R10
     - medium
     - 90 dB SFDR needs errors under 3e-5 of the held charge, below the
       simulator's default tolerance.
     - Tight tolerances in the switch_sfdr deck only.
     - benches/switch_sfdr_linear.sp, the same deck with linear resistors,
       recorded in the design notes with its CPU time.
   * - R11
     - medium
     - SNDR is 78.4 to 79.9 dB for -3 dBFS tones from 4.8 to 5.3 kHz at
       ff_hot, from the single-bit loop's own third harmonic.
     - None yet. The row uses the audio test tone near 1 kHz. See S2.
     - Not built yet: the model sweep of SNDR against frequency is on the
       pending list.
   * - R12
     - low
     - The comparator deadline was set against ph2d, but ph2 already resets
       the adder that feeds the comparator.
     - The decision must be complete 1 ns before ph2 rises.
     - Bench comparator, adder attached, 1 mV input, every corner, own row on
       decision_margin_ns.
   * - R13
     - low
     - The loop overloads above about -1 dBFS.
     - The input range is stated as -1 dBFS. The controller clears overload.
     - Not built yet: the model's SNDR against amplitude is on the pending
       list.
   * - S1
     - high
     - With the spectrum tone at bin 7 of 4096 (7 kHz) the third harmonic
       lies at 21 kHz, outside the band, so an OTA settling error that gives
       -65 dBc passes every row.
     - The top_spectrum tone moves to bin 3 (3 kHz), with its third and fifth
       harmonics at 9 and 15 kHz inside the band. The model is to take its
       integration error at several values of U - V.
     - top_spectrum, which prints h3_dbc and h5_dbc beside sndr_db, and
       top_sine's int1_step_residual_uv, the X1 step error left by a linear
       fit in U and V. The model takes int1_settle's state step error at six
       values of U - V at each corner (design notes, section 1.11).
   * - S2
     - high
     - The ideal loop gives 79.0 dB at 5.06 kHz, so a row taken only near
       1 kHz passes while an in-band tone misses 80 dB.
     - Still open. The resonator that places an NTF zero in the band is to
       be added to the first integrator before it is drawn, with a model row
       for the worst SNDR over tones including 4.8 to 5.3 kHz.
     - The case holds for the ideal loop: post/loop_tones.py (65536 clocks,
       -3 dBFS) gives 84.79 dB at 1062 Hz and 79.99, 79.89 and 78.12 dB at
       4812, 5062 and 5312 Hz. The resonator is on the pending list.
   * - S3
     - high
     - integrator1 is a SPICE wrapper that joins the OTA and the capacitor
       array by name. Pins that abut in the wrong order pass every
       simulation.
     - integrator1 is to be drawn as a layout cell placing both leaves, with
       DRC, LVS and extraction on that cell and its extracted netlist in the
       integrator benches.
     - signoff/integrator1.toml: DRC, LVS, extraction and int1_step on the
       drawn cell. The planted fault vg_swapped, which swaps the two
       virtual-ground straps between the leaves, fails its LVS.

2 Second round
==============

Findings R14 to R21 come from a second reading, of the changed plan (the
resonator, the drawn first integrator) and of the first-cut netlists and
benches, with ota1_slew run at tt and ss_cold. The table below gives each
finding as the first section does. Its figures come from the CI run of
23 December 2026 on a fresh clone of commit 9eb651c, in which every bench
that uses ota or integ1_sc simulated them extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R14
     - high
     - Nothing measured the resonator coefficient. Cg drawn crossed gives
       g = -5e-4 and an open Cg g = 0, and every transistor row still passes.
     - int1_resonator holds X2 at +0.4 V and then -0.4 V for 32 clocks each
       with the decision alternating, and takes g with its sign from the
       difference of the X1 drifts.
     - Own row resonator_g, 4e-4 to 6e-4 at every corner, and the planted
       fault cg_crossed (Cg's ph2 switches crossed in schematic and layout),
       which reads g = -5.25e-4 at tt and fails it. The fault that moves the
       model's SNDR comes with the model. CI run (extracted): g of 4.93e-4,
       5.55e-4 and 4.36e-4 at tt, ss_cold and ff_hot.
   * - R15
     - medium
     - ota_op and int1_op read device parameters by name, which the extracted
       netlist renumbers.
     - ota_op takes the tail's Vds from node voltages and its Vdsat from a
       replica device in the bench. int1_op forces 1 uA through each closed
       switch and divides the drop between its nets.
     - ota_op and int1_op at every corner on the extracted leaves. CI run:
       tail headroom 0.70, 0.46 and 0.95 V, DAC switch 918, 996 and 890 ohm
       at tt, ss_cold and ff_hot.
   * - R16
     - medium
     - A loop closed with the wrong sign reads the same gain and a phase
       margin of 246 deg.
     - The loop benches void their run unless the loop gain's phase at 10 Hz
       lies within 10 deg of zero, and wrap the margin into -180 to 180 deg.
       The held phase needed DC paths for the virtual grounds' common mode
       and for cmctrl (design notes, section 1.2, item 7).
     - The planted fault pair_swapped (gates of the input pair swapped in
       schematic and layout) voids ota1_loop and fails ota1_pm. CI run
       (extracted): OTA1 margin 95.0, 96.1 and 93.7 deg, OTA2 87.5, 86.5 and
       88.3 deg at tt, ss_cold and ff_hot.
   * - R17
     - medium
     - The resonator's worst tone moves between 4.94 and 5.31 kHz with g, so
       a few named tones read up to 0.75 dB high.
     - The model's SNDR is to take every coherent bin from 4.4 to 5.4 kHz and
       1 to 15 kHz in 1 kHz steps. post/loop_tones.py uses that tone set.
     - make tones for the ideal loop with the g of the CI run: worst tone
       81.88 dB at ff_hot, 83.05 dB at tt, 82.77 dB at ss_cold, 78.12 dB
       with g = 0. The model row is on the pending list.
   * - R18
     - medium
     - Extraction writes every finger as a device, and the top level would
       run about 79 minutes.
     - The leaves are simulated on the project's netlists with parallel
       fingers merged and shorted dummies dropped, built in CI from the
       extraction. The top level runs gear with chgtol 3e-14, trtol 10 and
       a 5 ns step limit.
     - Design notes, section 2.2, with the CPU of every bench from the CI
       run: top_spectrum 2495 s at tt (0.60 s a clock, extracted leaves),
       2734 s of wall time for the whole of CI.
   * - R19
     - high
     - ota1_slew read the recovery from the DAC kick, on one side only.
     - The slew is the worse side's, after the kick's extremum, printed only
       when the step lands within 1 % of a1 (U - V), with the rate across Cc
       beside it.
     - ota1_slew at every corner on the extracted leaves, int1_step on the
       drawn integrator1, and the halved-current run of the design notes,
       section 1.5. CI run: ota1_slew 23.0, 13.1 and 35.3 V/us (extracted
       leaves), int1_step 22.5, 13.3 and 35.3 V/us (integrator1 extracted)
       at tt, ss_cold and ff_hot.
   * - R20
     - high
     - At ss_cold the largest step was 3.5 % short 100 ns after ph2d, and no
       row looked at settling.
     - Most of that shortfall came from the first step after reset (design
       notes, section 1.5, item 2). int1_settle gives the error of six
       steps at the end of ph2, of the next ph1 and from ph2 to ph2, read
       from the charge on Ci1 1 ns before each edge (design notes, section
       1.11).
     - Own row int1_settling, at most 0.1 % at every corner. CI run of
       ff82848, with the read of design notes section 1.11 (extracted):
       0.035, 0.042 and 0.036 % at tt, ss_cold and ff_hot.
   * - R21
     - medium
     - The DAC kick took a virtual ground and its Cs1 top plate below zero,
       where the off switches conduct.
     - The NMOS DAC switches turn on through 4 um long pull-ups, and reset
       returns the virtual grounds to vcmi.
     - Own row int1_vg_min, at least -0.05 V at every corner, from ota1_slew.
       CI run (extracted): +0.078, +0.114 and +0.064 V at tt, ss_cold and
       ff_hot, and -0.013 V at the ff, 1.9 V, 70 C crossing with the
       passives high.

3 Third round
=============

Findings R22 to R27 come from a third reading, of the landed second-order
design, with int1_noise run by contributor at tt. The table below gives each
finding as the sections above do. R26 concerns the fourth-order loop and is
taken up with it. Figures name their runs, all on the extracted leaves.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R22
     - high
     - OTA1's sampled noise is several times 4kT/Cs1 (budget 0.5), and the
       dynamic range missed its 88 dB stretch at ff_hot.
     - make noise_table breaks the ph2 noise down by contributor. A redesign
       with Rc near 1/gm2, loads at gm/Id 4.7 and Cc and the pair's current
       doubled read a share of 0.87 at ff_hot, but missed the SNDR at ss_cold
       and the slew at ff_hot, so it was not adopted (design notes, section
       1.15).
     - Own row ota1_noise_share, at most 1.0, listed as pending with the
       landed OTA's 1.75, 1.61 and 1.82 at tt, ss_cold and ff_hot (CI run
       of 4c9373e, extracted leaves). The contributor table
       is in the design notes, section 1.15.
   * - R23
     - high
     - int1_noise referred OTA1's noise to the input through X1, which counts
       the Cp part at full weight.
     - int1_noise reads the Cs1 term across Cs1 in ph2 and gives the Cp part
       apart, and the model applies the Cp part as a first difference.
     - make noise_check, a 4112-clock transient of integrator1 with a seeded
       source at OTA1's input: the Cs1 term read 2448 uV against 2426 uV
       from the held state (+0.08 dB) and 2620 uV from the X1 ratio
       (-0.59 dB), with the in-band part 1.45 dB under the estimate (design
       notes, section 1.14).
   * - R24
     - high
     - The slew row read linear settling after the DAC kick.
     - ota1_slew and int1_step take the rate of X1 over the interval in which
       the off side of the pair carries under 10 % of the tail, with the rate
       across Cc beside it (design notes, section 1.12).
     - Own rows ota1_slew_off_side and integrator1_slew_off_side, and the
       halved-current runs, which read 0.472 and 0.490 of the slew at tt and
       ss_cold but 0.750 at ff_hot, where the pair is steered only 2 to
       4 ns. That row is listed as pending (slew_follows_tail).
   * - R25
     - medium
     - The first steps after reset release missed a1 (U - V) by up to 0.19 at
       ss_cold.
     - The miss came from a release 4 clocks after power-up, before the
       outputs' common mode had settled. The controller holds reset for 64
       clocks, so no circuit changed (design notes, section 1.12).
     - Own row int1_reset_step, at most 1 %, from int1_reset after the
       power-on and the 4-clock overload reset, and the overload run of make
       overload at ss_cold (design notes, section 1.13).
   * - R27
     - low
     - A new user found no setup section, missing bench targets and paths
       of the design machine in generated tables.
     - The README gives every tool, variable and target with its time. Bench
       targets are read from the configuration, make stops without the kit
       with a message, and generated tables name their run by commit and
       date.
     - tests/test_make_kit.py, test_make_benches.py and test_plot_titles.py,
       and the fresh-clone CI run with an empty HOME.
