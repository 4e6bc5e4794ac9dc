=============================================================================
Design notes of the modulator
=============================================================================

1 Failures met and their fixes
==============================

Each entry gives what failed, its cause and the fix. Figures are from
schematic runs at tt unless a corner is named.

1.1 Whole modulator
-------------------

1. The loop ran away, with X1 growing by 0.134 each clock. The ph2 top-plate
   switches put the p-side sample on the Ci that feeds outn, so X1 moved
   against U - V. The ph2 top-plate switches of both integrators are now
   crossed, and ota1_slew reads an X1 step of -0.2438 V where a1 (U - V)
   gives -0.2439 V.
2. Reset left X1 at -0.11 V instead of zero. During reset the DAC still
   pushed 0.85 pC a clock into the shorted virtual grounds through a 10 kOhm
   switch, and the OTA, open-loop for the differential mode, overpowered the
   20 kOhm output short. A switch gated by rstb now sits in series with each
   ph2 top-plate switch, a parallel switch holds the top plates at vcmi during
   reset, and the shorts are four times wider. X1 now reads 0.02 mV at
   release.
3. A clock of dsm2 took 5.4 s of CPU, so the 4160-clock spectrum would have
   run for six hours. Section 2 gives the fix.
4. At ff_hot top_sine read an X1 peak of 53 % of the reference, twice the
   tt figure. Integrator steps matched a1 (U - V) and a2 X1 to 1e-4, and the
   summing node matched U + 14 X1 + 14 X2, but eleven of 96 decisions had the
   wrong sign with up to 54 mV at the comparator. They came from trtol of 20
   in the top-level options, which let the latch's regeneration fall inside
   one time step. With trtol at its default the same 32 clocks gave no wrong
   decision, so the top-level benches keep the default (section 2).
5. The post scripts refused the first records because ngspice's wrdata wrote
   time with seven digits and repeated time points. The decks now write twelve
   digits, and the reader keeps the later of two equal time points.

6. The CI run of commit 2cb63da read 78.5 dB in top_spectrum, against 82.8 dB
   for the ideal loop on the same record, with in-band third and fifth
   harmonics near -84 dBc. The same deck at gear and reltol 1e-3 read
   81.3 dB, and at trapezoidal and reltol 1e-4 it read 82.65 dB, with both
   harmonics at or under -85 dBc. The error came from trapezoidal integration
   at reltol 1e-3, whose step error follows the signal. The RMS step residual
   of the 160-clock comparison (section 2) had not shown it. The top-level
   benches are back on gear with a 2 ns step limit, and top_spectrum prints
   h3_dbc and h5_dbc.

7. The resonator bench read g = 6.41e-4 on the extracted integ1_sc at tt,
   against 5.19e-4 on the schematic, because X1 drifted by -0.5 mV a clock
   just after reset and by -0.23 mV a clock 30 clocks later. Reset shorted
   the virtual grounds together but left their common mode near 0.82 V, and
   Cs1 returned it to vcmi by only an eighth a clock. The extracted top-plate
   parasitics (tgp 2.3 fF to rst, tgn 3.3 fF to vss) turned that common-mode
   error into a differential drift that changed with time. Two reset
   switches now tie each virtual ground to vcmi. g then read 5.23e-4 with
   equal drifts in both windows.

1.2 OTA and bias
----------------

1. Driving the first-stage load gates straight from the CMFB sense capacitors
   closed a positive loop through the second stage. The CMFB now takes current
   from the load bias diode.
2. The output common mode was 30 mV low, because the threshold of pfet_01v8
   moves with width. Every PMOS mirror now uses 2 um fingers and the NMOS
   mirrors use equal units.
3. DC gain was 63 dB at ff_hot with the input pair near triode (Vds 0.18 V).
   The output NMOS is now lvt and the pair is 1.2 um long.
4. In held-phase benches the floating CMFB and class-AB nodes settled on
   junction leakage and put the outputs at 0 V. The loop benches give them
   their operating point through 1 TH inductors, and ota_op through servo
   switches that open at 1 ns, because the inductors stopped the transient
   with a time step too small.
5. The start-up pull-up drew 1.1 uA. Two 20 um long devices in series now draw
   0.27 uA.
6. Phase margin in the ph1 hold state was 55 deg with Rc of 6.5 kOhm. Rc of
   8.3 kOhm gives 62 deg in ph1 and 74 deg in ph2.

7. On the loop benches the common-mode loop gain read -154 deg at 10 Hz
   where the sign check wants 0. The held ph2 state leaves the virtual
   grounds' common mode floating, so the input pair's positive common-mode
   loop through Ci dominates at low frequency, which the clocked circuit
   does not show. The benches now tie that common mode to vcmi through
   1/(fs Cs), the resistance of the Cs top plates' return to vcmi each clock,
   and cmctrl to its refresh level through 1 GOhm. The loops then read under
   4 deg at 10 Hz and the margins moved by under 3 deg.
8. Mismatch samples of ota1_loop at ss_cold and ff_hot found a false
   operating point with vcmi near -0.7 V, which voided their runs. The
   bench's servo set the virtual grounds from vcmi, and once integ1_sc's
   reset switches joined the virtual grounds to vcmi, those switches
   conducted below ground and let the servo hold both there. The servo now
   takes its level from a second bias_gen in the bench, and all 30 samples
   over the three corners converge.

1.3 Input switch
----------------

1. SFDR fell to 99.9 dB at tt, from a third harmonic, with a 6 um switch. The
   signal-dependent charge released at turn-off reaches the held charge through
   the top-plate parasitic, which bottom-plate sampling only attenuates. The
   switch is now 3 um (270 to 360 Ohm over the corners), which gives 117.6 dB.
2. The cascode saw 2.03 to 2.06 V at turn-off. A clamp PMOS now holds the
   midpoint at vdd while the switch is on, and the cascode is 4 um wide, which
   leaves a peak of 1.92 to 1.98 V for about 0.1 ns a clock.
3. At reltol of 1e-6 switch_sfdr ran 0.38 s a clock. The deck now uses 3e-5
   with small abstol and vntol, which agreed within 0.56 uV over 32 clocks
   and runs at 0.06 s a clock.

1.4 Comparator, adder and clocks
--------------------------------

1. The comparator gave wrong 1 mV decisions at tt and ff_hot, and the result
   changed with the phc edge time. The default tolerance near a rail is about
   2 mV, more than the input. The comparator deck runs at reltol of 1e-5, and
   the SR latch is driven through equal buffers so that both outputs see the
   same load.
2. A delay built only from long-channel stages gave 3.0 ns from ph1 to ph1d
   at ss and 70 C. The delayed phases now use 0.32 um stages loaded by gate
   capacitance (1.64 to 2.85 ns from ff at 0 C to ss at 70 C), and the gap
   delay keeps its long channels (4.38 to 7.05 ns).
3. At a 0.5 ns step limit the measured clock edges moved by up to 0.3 ns, so
   the clock bench uses 0.1 ns.

1.5 First integrator, DAC kick and settling
-------------------------------------------

1. ota1_slew read 58 V/us, the recovery from the DAC kick on the n side
   alone, where the first stage can push only 8.7 V/us a side. It now takes
   the worse side from the kick's extremum to the end of ph2, prints the rate
   across Cc beside it, and prints the slew only when both steps land within
   1 % of a1 (U - V).
2. The first step after reset hid the depth of the kick and starved the tail
   at ss_cold (step 2.7 % short), because reset left the virtual grounds'
   common mode near 0.8 V (section 1.1, item 7). The benches step only after
   30 clocks of operation.
3. The fast NMOS DAC switch took the Cs1 top plates to -0.012 to -0.031 V
   (new ota1_slew, schematic, three corners), charge rushing through the
   top-plate switch. A long pull-up on the NMOS switch gate (xm7b, xm8b)
   slows only its turn-on and spreads that charge over the first nanoseconds
   of ph2. On the schematic 12 um gave a minimum of +0.094 to +0.110 V with
   settling unchanged.
4. With the drawn wiring on the DAC gates (lp 15.5 fF, ln 8.4 fF) the 12 um
   pull-ups turned the switches on three times later, and the largest step
   was 3.0 % short at the end of ph2 at ss_cold (ota1_slew, both leaves
   extracted), so no slew figure was printed. The pull-ups are now 4 um
   long: the step lands within 0.45 % at ss_cold and 0.61 % at ff_hot, and
   the virtual grounds stay above +0.067 V.

The run with OTA1's reference current halved (ota1_slew at tt with ib1_cut of
1.5 uA, schematic, tail 15.6 to 7.7 uA) read a slew of 20.6 V/us against 25.1
and a rate across Cc of 5.20 against 5.58 V/us. Neither halves, so after the
kick the step does not slew. The output rate follows the current more than the
rate across Cc, and the kick grows from 0.26 to 0.33 V, so the output stage is
what limits the settling.

1.6 Layout and extraction
-------------------------

1. The kit's draw procedures always draw at the origin, whatever the box.
   Devices are made as cells with magic::gencell_makecell and placed with
   getcell, and the scripts locate each gate in its new cell, because the
   generator centres a cell on its bounding box.
2. The first extracted OTA read 71.0 dB at tt against 72.97 dB on its
   schematic. The output trunks coupled 2.1 and 1.8 fF into the class-AB
   gate nodes, which carry only charge in ph2. Metal3 screens on vdd between
   each output trunk and the gate trunk and Cb, and between Cb and Cc, bring
   that to 0.86 and 0.80 fF and the gain to 72.0 dB.
3. The generator's unused upper gate contact is 0.29 by 0.23 um of metal1,
   under the metal1 area rule (117 errors in integ1_sc). The script widens
   that pad to 0.29 by 0.365 um.
4. tpp and tpn ran side by side (16.5 fF) and tpn beside the bpp track
   (4.4 fF). Both top plates join the virtual grounds in ph2. They are now
   parted and fenced with vss tracks (3.7 fF between them).
5. The tgn track crossed every bottom-plate drop of the Cg switches, which
   gave tgn-bgn 0.89 fF against 0.32 fF for tgp-bgp and raised g on one side.
   Both Cg now sit west of their switches (0.32 and 0.31 fF).
6. Magic counts each MIM's metal4 top plate over its metal3 bottom plate as
   wiring on top of the device, about 12.7 fF a 250 fF unit. Cs1 and Ci1 are
   made of the same unit, so their ratio holds, but absolute capacitances of
   the extracted arrays read about 5 % high.
7. Each Cs1 bottom plate coupled 2.89 fF to the virtual ground of its own
   array, the crossed side, from the metal4 virtual-ground channels beside
   the Cs1 plates and a bottom-plate strap 2 um from the next Ci1 plate. In
   ph1 the bottom plate moves from the reference to the next input, and that
   put (Cp/Ci1)(U[n+1] - V[n]) on X1, 0.41 mV for the largest step, so
   int1_settle read 0.173 % at tt. The channels now stop short of Cs1, a strip
   on the Ci1 bottom-plate net screens the last column, and 0.17 fF remains.
   The crossed coupling had hidden 2.5 and 5.1 fF of excess Cs1 wiring on the
   east spines, which now keep 2.5 um apart, and a wider Cs1 channel matches
   the Cs1 wiring share to that of Ci1.
8. With the drawn wiring g read 5.87e-4 at ss_cold, 2 % under its limit.
   Cg is now 1.16 um square, which gives 4.35e-4 to 5.55e-4 over the
   corners (int1_resonator, both leaves extracted).
9. The 12 um pull-ups of section 1.5 did not fit the switch row, which runs
   under the two arrays. The cell was widened by 26 um for them, and
   narrowed again by 16 um when they became 4 um long.
10. With both leaves extracted, int1_settle read 0.090 % at tt and 0.148 %
    at ss_cold against 0.028 % on the schematics, and the error of a step
    depended on U. In the OTA the outp track ran the cell's width beside the
    cmref track (4.7 fF against 0.23 fF for outn), so each output step reached
    the CMFB reference from one side. outp now crosses to its pin on metal4
    and both outputs pass cmref alike (1.43 and 1.29 fF). In integ1_sc the
    bottom-plate tracks of Cs1 ran under the plates of Ci1, 22.8 fF from each
    Cs1 bottom plate to the output its Ci1 drives, so the input change in ph1
    kicked X1 late in the phase. No track now runs under a plate of the other
    capacitor (7.9 fF left). The Cs1 trim then sets a1 0.042 % high with an
    ideal amplifier, which cancels the drawn OTA's finite-gain loss of 0.04
    to 0.06 %. int1_settle reads 0.011, 0.014 and 0.022 % at tt, ss_cold and
    ff_hot.

1.7 Crossings
-------------

make crossings ran each block's shortest bench once at the five crossings of
benches/crossings.toml: ss at 1.7 V and 70 C (ss_hot), ff at 1.9 V and 0 C
(ff_cold), ff at 1.7 V and 70 C (ff_hot_low), ss at 1.7 V and 0 C with the
passives low (ss_cold_passives_low), and ff at 1.9 V and 70 C with the
passives high (ff_hot_passives_high). The runs of 23 December 2026 used
commit eeb5cac with ota and integ1_sc extracted (build/merged) and the other
cells as schematics, no mismatch. Every row was met at every crossing, so no
block was mended and no crossing row was added. The lowest and highest figure
over the five crossings, with the crossing of the worst:

.. list-table::
   :header-rows: 1

   * - Bench and row
     - Range over the crossings
     - Worst at
   * - bias_startup
     - 0.587 to 0.955 us (at most 10)
     - ss_hot
   * - clock_gen, clock_gap
     - 4.38 to 7.03 ns (4 to 8)
     - ff_cold
   * - clock_gen, delay of ph1 and ph2
     - 1.64 to 2.82 ns and 1.66 to 2.85 ns (1.5 to 3)
     - ff_cold, ss_hot
   * - comparator, decision and margin
     - 1 at all; 5.26 to 8.46 ns (at least 1)
     - ff_cold
   * - ota_op, tail headroom
     - 0.394 to 1.028 V (at least 0.1)
     - ss_cold_passives_low
   * - ota_op, OTA1 and OTA2 current
     - 50.5 to 72.5 uA and 18.2 to 27.8 uA
     - ff_hot_low (highest)
   * - ota1_loop, gain
     - 65.83 to 72.77 dB (at least 60)
     - ff_hot_passives_high
   * - ota1_loop, PM and CM PM
     - 92.7 to 98.7 deg and 63.7 to 72.6 deg
     - ss_cold_passives_low
   * - ota2_loop, PM and CM PM
     - 86.2 to 89.0 deg and 62.9 to 71.8 deg
     - ss_cold_passives_low
   * - int1_op, DAC switch ron
     - 782 to 1100 ohm (at most 2000)
     - ss_hot
   * - int1_op, int2 track ron
     - 2230 to 9845 ohm (at most 19000)
     - ss_cold_passives_low
   * - int1_resonator, g
     - 4.35e-4 to 5.54e-4 (4e-4 to 6e-4)
     - ff_cold (lowest), ss_hot (highest)
   * - ota1_slew, slew
     - 11.88 to 37.29 V/us (at least 5)
     - ss_cold_passives_low
   * - ota1_slew, lowest virtual ground
     - -0.013 to +0.146 V (at least -0.05)
     - ff_hot_passives_high
   * - int1_settle, error at the end of ph1
     - 0.0058 to 0.0387 % (at most 0.1)
     - ff_hot_passives_high
   * - switch_sfdr
     - 111.1 to 133.7 dB (at least 90)
     - ff_cold

The rate across Cc in ota1_slew ran from 3.80 V/us (ss_hot) to 6.42 V/us
(ff_cold), and the kick from 0.215 to 0.349 V, the largest with the passives
high at ff, where the virtual ground came closest to its limit. g follows
the passives' corner and hardly the transistors': 4.35e-4 to 4.36e-4 at the
three crossings with the passives low, 5.53e-4 and 5.54e-4 at the two with
them high. Cg is a small MIM whose edge and wiring share do not scale with
the corner as its area does.

1.8 Controller benches
----------------------

1. The reset test released reset while the bench still held bit_in at X, so
   dout read X on the first edge and the test counted 2 unknowns. The test
   now drives en and the loop's decision one clock before the release.
2. The overload cases of the logic bench counted resets over exactly 4 times
   132 clocks. The fourth reset is recorded 1 ns after the edge that ends that
   window, so both overload checks failed. The window is now 8 clocks longer.
3. The planted run-counter fault (the counter counts through dsm_rst and
   power-down) does not lock the loop up for good, as the review expected,
   because the 8-bit counter wraps at 255. The mid-run recovery case returned
   to normal within 512 clocks after 18 extra resets. The bench fails it
   either way, in five named checks.

1.9 Controller in the transistor runs
-------------------------------------

1. With the controller in the top-level decks through d_cosim, ngspice cut
   trtol from 10 to 1 for the XSPICE devices, and the 161-clock rate deck took
   208.8 s of CPU instead of 88.0 s. The top-level decks set xtrtol to 10 in
   their control section, which restores the harness's value.
2. In the first d_cosim trial the bench's reset fell on a rising clk edge, so
   the controller's first count raced its own reset release. The reset now
   falls at 3.5 clocks, while clk is low, and dsm2's rst falls at clock 68.0
   in every run (rst_release_clocks).
3. With dout retimed on the rising clk edge, the posts' read at 100 ns after
   ph1 fell took the previous clock's bit. The posts now read each bit 0.75
   clock after ph1 falls, and the runs end one clock after the record so that
   the last bit is read.

With the controller acting (signoff sim runs at tt of 23 December 2026 on the
branch that brought the controller in, both leaves extracted), top_sine at tt
read a sampled swing of 23.39 %,
a gain error of 0.0179 % and 161.78 uW, against 23.23 %, 0.0164 % and
161.61 uW without it (same deck, the record 64 clocks later). The settling
before the record grew from 64 to 128 clocks, which holds the 64-clock reset
and leaves the same 60 clocks after release. A 161-clock run took 0.546 s a
clock against 0.580 s for the 96-clock run without the controller, within the
machine's load. top_spectrum at tt with the controller read 83.69 dB, with H3
and H5 at -94.5 and -87.1 dBc, in 2512.8 s of CPU for 4225 clocks.

1.10 Loop model and thermal noise
---------------------------------

1. The model bench read an SNDR of 77.98, 78.88 and 78.16 dB on the worst
   tone at tt, ss_cold and ff_hot against the limit of 80 dB (model bench runs
   of 23 December 2026 on the extracted leaves, the same in the CI run of
   08bd5db, worst tones 5187.5, 1000 and 5312.5 Hz). Without
   thermal noise the worst tone reads 79.30, 79.16 and 79.26 dB, and without
   the step error 82.16, 84.06 and 80.47 dB, so both the noise and the step
   error, as int1_settle then read it (section 1.11), took the row below its
   limit. These are the first of
   the recorded attempts on the sndr row (section 3.1).
2. OTA1's sampled noise missed its budget. At ff_hot (Cs1 of 0.875 pF, 70 C)
   half of 4kT/Cs1 is 1.08e-8 V2, or 104 uV RMS a sample, and int1_noise
   gives 287 uV in ph2 against 95.5 uV in ph1. Taking the ph2 kT/C of Cs1 as
   equal to that of ph1 leaves about 271 uV for the OTA, 6.8 times its budget
   in power, and the total of 302.7 uV a sample lies at -88.4 dBFS in the
   band against the budget's -92.2 dBFS. ngspice's summary of the ph2 noise
   at tt, read once from a copy of the deck with a summary point, was first
   taken as 51 % in the first-stage NMOS loads (w=8 l=4), 25 % in the input
   pair and 12 % in the output NMOS. A second reading of the summary on the
   schematic at tt (23 December 2026, each device's total taken once) puts
   26 % in the loads, 26 % in the input pair, 13 % in the output NMOS, 8 % in
   the output PMOS and most of the rest in the top-plate and DAC switches
   (the ph2 kT/C of Cs1). The first reading is withdrawn; the script that
   made it was not kept. The input
   pair's gate capacitance on the virtual ground also raises the
   input-referred noise by (Cs1 + Cp)/Cs1.
3. The step error at the end of ph1 was not a function of the step alone.
   The +-0.3 steps read +0.076 % at tt (about 30 uV on X1 for U = +0.7 and
   V = +1) and -0.094 % at ss_cold, more than the +-1.707 steps. A rerun at
   tt with reltol 1e-5 moved the +-0.3 steps by under 0.006 %, so it was not
   the simulator's tolerance. The model read it as distortion, and it cost 2
   to 5 dB. Section 1.11 gives its causes, which lay in how int1_settle read
   X1 and not in the integrator's charge.
4. At ss_cold the first seven steps after reset release missed a1 (U - V) by
   up to 0.19, and the replayed model carried that error to 62 %. The
   comparison starts 8 clocks after release, over 256 clocks of a 266-clock
   run, and reads 0.087 %.
5. The ss models failed ngspice's parameter check in the model command's own
   decks (Pclm below zero in one pfet bin). Each deck sets ng_nomodcheck in its
   .spiceinit, and g then matches int1_resonator's own runs exactly.

1.11 Reading the step error
---------------------------

The step error that the model took from int1_settle came from two effects of
the read and not of the charge that integrator1 keeps. Each was found on a
copy of the int1_settle deck at tt that wrote X1, the virtual grounds and the
phases, run by hand on 23 December 2026.

1. int1_settle read X1 at the instant each phase's falling edge passed half
   the supply. The edges take about 40 ps, and in them the switches of the
   next stage kick outp - outn for a moment, by up to 80 uV at the ph1 edges
   and 215 uV at the ph2 edges of that copy. At the 41.5-clock
   edge X1 moved 26 uV between two time points 8 ps apart, and a read at the
   crossing from the written record differed from the deck's own measure by
   42 uV. On the schematic at tt the six ph1 errors read -0.028, +0.005,
   +0.031, +0.026, +0.001 and -0.025 % (-1.707, -1.0, -0.3, +0.3, +1.0 and
   +1.707); read 1 ns before each edge they read -0.044, -0.040, -0.045,
   -0.048, -0.045 and -0.040 %, a gain error of 0.044 % with a spread of
   0.004 %. The same deck with an ideal OTA in integrator1 (gm of 0.25 mS,
   gain of 1e5), read at the crossing, gave a spread of 0.028 %, so the
   spread did not come from OTA1. That run was not repeated with the 1 ns
   read.
2. On the extracted leaves the 1 ns read still left the -0.3 step 0.03 % to
   0.1 % apart from the others (ss_cold: -0.116 and -0.122 % on the +-0.3
   steps, against -0.006 to +0.010 % on the +-1.707 steps), and the model
   then read 79.42, 74.75 and 80.11 dB at tt, ss_cold and ff_hot. X1 is now
   read as the voltage across Ci1 (out less virtual ground on each side),
   which holds the charge, and the bench gives a third set of steps, from the
   end of one ph2 to the end of the next (the state step), beside the ph2
   and ph1 steps. In the extracted cell the ph1 steps still read up to
   0.03 % apart on the -0.3 step, because the Cs1 bottom plates couple to the
   virtual grounds (section 1.6, item 7) while they move from V to the next
   input in ph1, and the next ph2 takes that charge off again. The state
   steps read 0.029, 0.030, 0.028, -0.003, 0.032 and 0.033 % at tt (model
   bench run of 23 December 2026 on the extracted leaves).
3. The model takes the state steps, because its X1 keeps a step error from
   one clock to the next. The ph1 read transient, which reaches integrator2
   and the adder but not the charge on Ci1, is not in the model. Both paths
   are shaped by the first integrator or by the whole loop; the model does not
   give a figure for them. The row int1_settling still takes the ph1 steps.

1.12 Slew and recovery from reset
---------------------------------

1. ota1_slew took the 20 to 80 % rate of the largest DAC step, which settles
   linearly after the kick, so its figure did not follow the tail current.
   The bench now finds OTA1's input pair and reference diode in the
   simulated netlist (post/pair_bench.py, a command bench, because the
   extracted devices are renumbered), saves the pair's currents and takes
   the rate of X1 over the interval in which the off side carries under 10 %
   of the tail, halved to one output, on the worse of the two steps. The
   output rate of each side alone was tried first on a copy of the old deck
   (schematic, ss_cold) and dropped, because the kick moves the outputs'
   common mode more than their difference: the worse side read 9.11 V/us at
   a tail of 12.9 uA and 1.36 V/us at 5.0 uA. X1's rate over the same
   intervals read 10.01 and 3.96 V/us, in the ratio of the tails. int1_step
   reads the drawn integrator1 the same way.
2. The first int1_reset deck read every state one clock
   early, so its steps read -100 % and -200 %. ph2 falls about 1 ns after the
   clock edge and each search started at the edge. The searches now start in
   mid clock.
3. The first seven steps after reset release at ss_cold missed a1 (U - V),
   as section 1.10, item 4 gives. They came from the power-on start-up and
   not from the reset shorts. The dsm2_dc deck of the first model bench
   released reset 4 clocks after power-up, while OTA1's bias and its output
   common mode were still rising: in a schematic copy of int1_reset at
   ss_cold the outputs sat at 0.60 V against 0.90 V at clock 4, and settled
   within 9 clocks. A copy of int1_reset with its release at clock 4 (ss_cold,
   extracted leaves) read the first eight steps -4.90, -32.6, -34.3, -33.4,
   -21.7, -24.4, -13.5 and -1.71 % from a1 (U - V), while the 4-clock overload
   reset of the same run read -0.064 % on its first step. The controller
   holds reset for 64 clocks after power-on, so no circuit was changed.

int1_reset releases reset after 10 clocks of power-on and again after a
4-clock reset that follows six steps of +1.707. Its first step after either
release read as follows (signoff sim of int1_reset on the extracted leaves,
23 December 2026, the deck of commit fd843b3). The row int1_reset_step allows
1 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - After power-on
     - After the overload reset
   * - tt
     - -0.154 %
     - -0.097 %
   * - ss_cold
     - -0.116 %
     - -0.077 %
   * - ff_hot
     - -0.186 %
     - -0.173 %

A copy of dsm2_dc at ss_cold with the controller and the extracted leaves,
run for 24 clocks after the release at clock 68 with X1 read as the charge on
Ci1, gave a first step of -0.0713 against -0.0715 for a1 (U - V) and the next
23 within 0.05 % of it, so the model bench's comparison need not skip clocks
for the first integrator's recovery.

The slew figures below are from signoff sim of ota1_slew on the extracted
leaves and of int1_step on the drawn integrator1, 23 December 2026, the decks
of commit e6739f5. ib1_scale of 0.5 halves OTA1's reference current as read
at the operating point.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - tail current, uA
     - 15.75
     - 12.64
     - 20.60
   * - slew (row ota1_slew), V/us
     - 11.19
     - 9.27
     - 7.93
   * - rate across Cc, V/us
     - 9.33
     - 7.03
     - 7.31
   * - steered interval, ns
     - 6.36
     - 9.32
     - 3.56
   * - off side at most, % of the tail
     - 9.94
     - 9.43
     - 9.44
   * - tail current at ib1_scale 0.5, uA
     - 7.89
     - 6.34
     - 10.33
   * - slew at ib1_scale 0.5, V/us
     - 5.28
     - 4.55
     - 5.95
   * - slew ratio, half to full current
     - 0.472
     - 0.490
     - 0.750
   * - int1_step slew (row integrator1_slew), V/us
     - 11.49
     - 9.21
     - 8.82
   * - int1_step off side at most, %
     - 9.69
     - 9.41
     - 8.46

signoff run signoff/integrator1.toml on commit 953ca56 ended in SIGNOFF PASS
with the same int1_step figures, DRC and LVS.

At ff_hot the slew does not follow the tail current. A copy of the ff_hot
deck that wrote the pair's currents and the tail node showed the pair
steered twice in the +1.707 step, by the PMOS DAC switch 1 ns after ph2d and
by the slowly turned-on NMOS switch 9 ns after it, for 2 to 4 ns each. In
both the kick moves the virtual grounds' common mode, which takes the tail
node with it (0.87 to 0.64 V in the second), and the tail node's capacitance
then adds up to 10 uA to the on side's 20 uA. The rate over those intervals
follows the kick more than the tail current. A step of U = +-1.4 in place of +-0.707 (a copy of the deck at
ff_hot) lengthened the interval to 5.6 ns and read 7.33 and 6.52 V/us at full
and half current, and took the virtual grounds to -0.067 V, so it was not
kept.

A stimulus that keeps the pair steered was tried once toward the open row
slew_follows_tail, in an uncommitted copy of ota1_slew on 24 December 2026
(commit 194a8da, extracted leaves). A constant 200 uA was driven into one
virtual ground and out of the other for 15 ns in mid ph2 of a later clock,
and X1's rate was read from 4 to 14 ns into it. The pair was fully steered
(off side under 0.03 % of the tail), but the low virtual ground fell to
-0.10, -0.06 and -0.12 V at tt, ss_cold and ff_hot, and to -0.23 V at ff_hot
with the reference halved, where the off switches conduct. The rate read
6.90, 7.26 and 5.54 V/us at full current and 16.2, 14.3 and 18.4 V/us at
half, so it did not follow the tail current. Such a
ramp must stay small enough to hold both virtual grounds above zero, and the
deck was not kept.

1.13 Overload reset in the transistor loop
------------------------------------------

top_overload (make overload) runs dsm2 with the controller at ss_cold on the
extracted leaves. From clock 100 the input holds U = +1.3, the controller
resets the loop at clock 227.0 after 128 equal bits and releases it at clock
231.0, and the overload ends at that reset, after which a -6 dBFS tone at
6 kHz follows. The run of 23 December 2026 (deck of commit 06541b0, 1429 s of
CPU) read the following over the 2048 clocks after the release.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - resets in the overload
     - 1
   * - X1 and X2 at the first clock after release
     - +1.91 % and +0.22 % of the reference
   * - X1 and X2 peaks
     - 24.1 % and 19.7 % of the reference
   * - mean of the first 64 bits
     - +0.344
   * - largest 64-bit running mean
     - 0.500
   * - tone amplitude against the input, through sinc3
     - -0.008 %
   * - in-band SNDR, 2048 clocks, 8 band bins
     - 88.3 dB

The first 16 states after the release are in the run's
top_overload_record.txt. Read at each ph1 edge from the same record, X1's
steps match a1 (U - V) with an RMS residual of 0.1 mV from the first clock
after the release on. X1 and X2 peak about 920 clocks after the release, on
the tone, and reach 20.4 % and 10.1 % in the first 64 clocks, so the loop
converts the tone from the first clock after the overload reset.

1.14 Checking the noise estimate in a clocked run
--------------------------------------------------

int1_noise refers OTA1's noise to the input in a held ph2 state. The charge
that the OTA's input noise leaves on Ci1 each clock is Cs1 times the noise
across Cs1 when ph2 opens, and it accumulates. The part held on Cp (the pair's
gate and the virtual-ground wiring) returns in the next clock and leaves a first
difference, which the model applies apart. The first estimate took the Cs1 term
as the X1 noise over a1 (1 + Cp/Cs1), with Cp/Cs1 (0.20 at tt) measured at
1 kHz.

The estimate was checked once with make noise_check at tt, on the extracted
leaves of commit 42a568b (the OTA as landed before the redesign of section
1.15), 23 December 2026. int1_noise_tran runs integrator1 in its clocked phases
for 4112 clocks with U at zero and V alternating. A trrandom source in series
with OTA1's p input holds a Gaussian value of 6 mV RMS for 4 ns. At 600 uV
its Cs1 term (243 uV) would be near the OTA's own from .noise (157 uV at tt),
but a 16-clock record at that size read sample differences of 78 uV RMS
between reltol of 1e-3 and 1e-4. The source is therefore ten times larger, so
that the simulator's tolerance stays 20 dB below it. The input pair then sees
2.4 mV RMS, far inside its linear range. int1_noise, run with the
same source (ref_sigma of 6 mV, ref_hold of 4 ns), gives the Cs1 term of that
source both ways from an AC sweep of the held ph2 state against its spectrum
2 sigma^2 T sinc^2(f T). post/noise_check.py samples the voltage across Cs1 in
each gap between ph2 and ph1, removes the mean of each parity and compares.
A first 96-clock run with a 2 ns noise step and reltol of 1e-4 took 3.7 s of
CPU a clock, which would have made the record near four CPU hours, so the
step was made 4 ns and the source larger.

The table gives the figures of that run. The transient took 6780 s of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Clocks read
     - 4094
   * - Cs1 term, transient (uV RMS a clock)
     - 2448
   * - Cs1 term, read across Cs1 in held ph2 (uV RMS)
     - 2426
   * - Cs1 term, X1 / (a1 (1 + Cp/Cs1)) (uV RMS)
     - 2620
   * - Transient against the read across Cs1 (dB)
     - +0.08
   * - Transient against the X1 ratio (dB)
     - -0.59
   * - Spread of a 4094-clock variance (dB)
     - 0.09
   * - In-band part, transient (uV RMS, 15 bins)
     - 175.7
   * - In-band part of the read across Cs1, white (uV RMS)
     - 207.6

Both estimates lie within 1 dB of the transient, and the read across Cs1 lies
within the record's own spread. The X1 ratio takes Cp/Cs1 at 1 kHz for every
frequency, while most of the noise lies above 10 MHz, and the cause of its
0.6 dB excess was not traced further. The in-band part reads 1.45 dB under the estimate, within the scatter of
15 bins (about 1 dB), and the per-clock sequence is white (correlation of
0.0002 at lag 1). int1_noise therefore now takes the OTA's Cs1 term from the
noise across Cs1 in ph2, less the switches' part, and prints the X1 ratio
beside it. On the landed OTA the share fell from 2.54 to 1.75 at tt and from
2.85 to 1.82 at ff_hot (signoff sim of commit 27622ca).

1.15 OTA1 noise redesign
------------------------

OTA1 was redesigned for its sampled noise, drawn and run at every corner, and
then not adopted, because the model's SNDR missed 80 dB at ss_cold with its
step errors and the slew row missed at ff_hot (item 4 below). The landed OTA
stays in the design. In the redesign the pair current is doubled by OTA1's
reference in bias_gen (6 uA, was 3 uA, and 2 uA for OTA2, so OTA2 keeps a
third of OTA1's current), the first-stage loads run at a gm/Id of 4.7 (was
10.2), Rc is about 4.9 kOhm against 1/gm2 of 3.3 kOhm (was 8.9 kOhm against
2.2 kOhm), Cc is 1.79 pF (was 0.9 pF) and the output PMOS carries 12 uA
(was 16.6 uA) to pay for part of the current. The schematic operating point
is from int1_noise's ph2 state at tt. Its netlist and layout script are those
of commit 7ab0fc5.

The ph2 noise of integrator1 was broken down by contributor with make
noise_table, on the extracted leaves at tt and ff_hot, once on the landed OTA
(commit 4cd2066, 23 December 2026) and once on the final OTA (the commit that
brought in this section, same day). Each group's share of the X1 noise in
ph2, and the frequencies below which a part of it lies:

.. list-table::
   :header-rows: 1

   * - Contributor
     - Landed, tt (%)
     - Landed, ff_hot (%)
     - Final, tt (%)
     - Final, ff_hot (%)
   * - input pair
     - 20.1
     - 21.1
     - 20.1
     - 21.1
   * - first-stage loads
     - 41.4
     - 40.6
     - 19.4
     - 18.3
   * - Miller resistors
     - 19.2
     - 18.9
     - 23.0
     - 22.7
   * - output stage
     - 13.7
     - 14.7
     - 28.7
     - 30.5
   * - CMFB
     - 0.3
     - 0.3
     - 0.5
     - 0.5
   * - switches and references
     - 5.2
     - 4.3
     - 8.1
     - 6.8
   * - bias
     - 0.1
     - 0.1
     - 0.1
     - 0.1
   * - 25 % of the noise below
     - 11.0 MHz
     - 14.6 MHz
     - 10.4 MHz
     - 13.1 MHz
   * - 50 % below
     - 28.2 MHz
     - 37.2 MHz
     - 22.1 MHz
     - 27.3 MHz
   * - 90 % below
     - 122.8 MHz
     - 149.6 MHz
     - 114.4 MHz
     - 137.1 MHz
   * - X1 noise in ph2
     - 33.46 uV
     - 41.04 uV
     - 23.70 uV
     - 28.54 uV
   * - ota1_noise_share
     - 2.54
     - 2.85
     - 1.23
     - 1.33

The loads now add about as much as the pair, as intended. What is left above
the loop's unity gain comes from the output stage and Rc, and it does not
follow Cc: at the pair current and power that the settling and the supply
allow, that shelf keeps the share above 1.0.

Each attempt below ran int1_noise and ota1_loop with signoff sim, on the
schematic OTA unless the extracted leaves are named, on 23 December 2026.
The landed OTA reads a share of 2.89 on the schematic at tt.

1. Rc near 1/gm2, loads at gm/Id 4.7, pair current and Cc raised. With the
   6 uA reference, Cc of 1.7 pF, Rc of l = 3 (about 4.0 kOhm against 2.4
   kOhm) and the output PMOS at 18 uA, the share fell to 1.44 at tt, with
   86 deg and a loop unity of 15.9 MHz. The output stage (28 %) and Rc
   (25 %) then led, with 90 % of the noise below 217 MHz. Cc of 2.5 pF gave
   1.30, and Rc of l = 2 and l = 5 gave 1.46 and 1.55. OTA1 drew 79.0 uA and
   OTA2 30.3 uA, which would take the supply near 224 uW against the 210 uW
   allowed here. Not adopted, for the power.
2. Capacitance across the outputs, to take the high-frequency shelf off Ci1.
   A 1 pF cap_mim_m3_1 between outp and outn read 0.92 at tt with 67 deg. With
   the output PMOS cut to 12 uA (w = 4, l = 0.6) the margin fell to 60.5 deg,
   and Rc had to rise to l = 6.5 or 7 (7.4 to 8.1 kOhm) for 73 to 78 deg.
   Cc of 2.1 pF with 1.5 pF across the outputs read 0.76 at ff_hot, and Cc of
   1.8 pF with 1 pF across read 0.95, both on the schematic. The second was
   drawn. On the extracted leaves its loop unity at ss_cold fell to 9.8 MHz
   (14.3 MHz as landed), and after the DAC kick of ota1_slew the output
   overshot by 20 % and settled with a time constant of 17 ns, so the largest
   step was still 1.86 % short at the end of ph2 at ss_cold and the bench
   printed no slew. Six more drawn sets (Cc of 1.3 to 1.6 pF, 0.5 to 0.75 pF
   across the outputs, Rc of 5 to 5.5 kOhm, one with a 7 uA reference) left
   1.56 to 2.94 % at ss_cold. Not adopted: the outputs' capacitance is what
   slows the settling.
3. No capacitance across the outputs, Rc of l = 4, Cc swept on the drawn
   cell. Extracted, the largest step of ota1_slew at ss_cold was short by
   0.32, 0.49, 0.44 and 0.73 % with Cc of 1.22, 1.48, 1.79 and 2.1 pF (0.52 %
   as landed), and the share read 1.44, 1.33, 1.23 and 1.16 at tt and 1.58,
   1.45, 1.33 and 1.25 at ff_hot. Cc of 1.79 pF was adopted: 2.1 pF lowers the
   share by 6 % for half of the settling margin left under the bench's 1 %.

The row ota1_noise_share (at most 1.0) is therefore listed as pending with
its best figure. The share fell by 2.1 to 2.2 times in power, and the budget
of 0.5 needs about twice the pair current again or a stage that keeps its
high-frequency noise off Ci1 without slowing the step.

OTA1's supply current from ota_op rose from 54.75 to 67.30 uA at tt (98.6 to
121.1 uW at 1.8 V), and OTA2's from 20.17 to 25.08 uA. The block figures of the
final design on the extracted leaves (signoff sim at tt, ss_cold and ff_hot,
no mismatch, 23 December 2026) against the CI run of ff82848:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Landed (tt, ss_cold, ff_hot)
   * - ota1_noise_share
     - 1.23
     - 1.11
     - 1.33
     - 2.54, not run, 2.85
   * - noise_in_uv (uV)
     - 163.7
     - 143.0
     - 191.3
     - 214.1, not run, 255.2
   * - OTA1 gain (dB)
     - 73.37
     - 74.35
     - 68.61
     - 71.89, 72.70, 66.19
   * - OTA1 phase margin (deg)
     - 75.7
     - 76.9
     - 75.1
     - 95.0, 96.1, 93.7
   * - OTA1 CM phase margin (deg)
     - 76.9
     - 76.7
     - 77.0
     - 68.6, 68.9, 67.7
   * - OTA1 loop unity (MHz)
     - 13.2
     - 11.0
     - 15.9
     - 18.0, 14.3, 22.9
   * - OTA2 phase margin (deg)
     - 78.7
     - 78.3
     - 79.2
     - 87.5, 86.5, 88.3
   * - OTA2 CM phase margin (deg)
     - 76.6
     - 76.0
     - 76.8
     - 67.6, 66.9, 67.7
   * - tail headroom (V)
     - 0.615
     - 0.386
     - 0.850
     - 0.702, 0.464, 0.951
   * - int1_settle error (%)
     - 0.027
     - 0.007
     - 0.037
     - 0.035, 0.042, 0.036
   * - ota1_slew vg_min (V)
     - 0.033
     - 0.056
     - 0.026
     - 0.078, 0.114, 0.064
   * - ota1_slew step short at end of ph2 (%)
     - 0.66
     - 0.44
     - 0.63
     - not read, 0.52, not read
   * - resonator_g
     - 4.95e-4
     - 5.57e-4
     - 4.34e-4
     - 4.93e-4, 5.55e-4, 4.36e-4

The DAC kick grew from 0.29 to 0.37 V at ss_cold with the smaller output
stage, which takes 0.04 to 0.06 V off the virtual-ground minimum. The
int1_op figures did not change.

The ota cell was drawn again with the same floorplan and matching. The loads
keep their 3 x 3 common-centroid grid of finger pairs with 0.5 um fingers,
each row keeping the edge that faces its gate contacts, and the output PMOS
keeps four fingers, now 1 um wide and 0.6 um long. Rc is shorter, and each Cc
grows upward from 21 to 42 um, so the cell is 62.8 by 95.0 um (was 62.8 by
74.0 um). It stays under integ1_sc's height, and integrator1.tcl places it
unchanged. signoff run signoff/integrator1.toml on 23 December 2026 passed
DRC, LVS, extraction and the planted vg_swapped fault, and int1_step read a
slew of 22.56, 14.55 and 24.91 V/us at tt, ss_cold and ff_hot (22.49, 13.30
and 35.26 V/us as landed), with the largest step 0.68, 0.52 and 0.74 % short
at the end of ph2.

4. The redesign on the merged design (commit 29bb0a1, 23 December 2026), with
   the Cs1 term read across Cs1 (section 1.14) and the slew bench of section
   1.12, signoff sim at tt, ss_cold and ff_hot on the extracted leaves. The
   share read 0.87, 0.82 and 0.87, under the row's 1.0, and the model's
   dynamic range 88.74, 88.81 and 89.56 dB. The model's SNDR read 81.72,
   77.15 and 83.52 dB, so the sndr row failed at ss_cold. There the step
   errors changed sign with the step (-0.010, -0.037, +0.016, -0.045, -0.013
   and -0.013 % from -1.707 to +1.707), which the model turns into
   distortion: without the step errors it read 83.44 dB. ota1_slew read 5.87,
   5.24 and 3.34 V/us and int1_step 6.02, 5.12 and 3.93 V/us, under the
   specification's 5 V/us at ff_hot. With the doubled tail the DAC kick
   steers the pair for a shorter time, and at ff_hot the figure rose to 3.79
   V/us with OTA1's reference halved, so the bench does not read slew there.
   Not adopted. The row ota1_noise_share stays listed with the landed OTA's
   figure, and the step errors of this OTA at ss_cold must be understood
   before it is taken up again.

2 Simulation time
=================

The first 96-clock run of dsm2 (top_sine with nclk of 32, at tt, gear,
reltol 1e-4) took 522 s, 5.4 s a clock, with about 620 time points a clock.
The options were then compared on a 160-clock top_sine record at tt (settle
64, nclk 96), one ngspice run for each line below on the deck that signoff
sim writes, all from the same netlist. The integrator's error is the residual
of each sampled X1 step against a fit of a1 U, a1 V and X1 over the record,
taken by a short script over the written records that was not kept. top_sine
now prints a figure of the same kind (int1_step_residual_uv) from a wider fit.
Point counts are rows of the written record.

.. list-table::
   :header-rows: 1

   * - Options
     - Step limit
     - CPU a clock
     - Points a clock
     - Step residual, RMS
   * - gear, reltol 1e-4, KLU
     - 1 ns
     - 2.32 s
     - 740
     - 0.9 uV
   * - trapezoidal, reltol 1e-4, KLU, bypass
     - 5 ns
     - 1.30 s
     - 420
     - 3.0 uV
   * - gear, reltol 1e-3, KLU, bypass
     - 2 ns
     - 0.90 s
     - 287
     - 19.3 uV
   * - gear, reltol 1e-3, KLU, bypass
     - 5 ns
     - 0.88 s
     - 227
     - 13.4 uV
   * - trapezoidal, reltol 1e-3, KLU, bypass
     - 2 ns
     - 0.57 s
     - 187
     - 19.3 uV
   * - trapezoidal, reltol 1e-3, KLU, bypass
     - 5 ns
     - 0.47 s
     - 128
     - 25.3 uV
   * - trapezoidal, reltol 1e-3, KLU, bypass
     - 10 ns
     - 0.43 s
     - 108
     - 18.0 uV
   * - trapezoidal, reltol 2e-3, KLU, bypass
     - 5 ns
     - 0.31 s
     - 97
     - 65.7 uV

An earlier 16-clock comparison had also tried trtol of 20, which halved the
time and made wrong comparator decisions at ff_hot (section 1.1). The
trapezoidal lines were then run on the whole 4160-clock top_spectrum record at
tt, beside gear and a tight reference. Each run is signoff sim top_spectrum at
tt on the deck with only its options changed.

.. list-table::
   :header-rows: 1

   * - Options
     - Step limit
     - CPU a clock
     - SNDR
     - H3, H5
   * - trapezoidal, reltol 1e-3, KLU, bypass
     - 2 ns
     - 0.51 s
     - 72.90 dB
     - -79.6, -77.2 dBc
   * - trapezoidal, reltol 1e-3, KLU, bypass
     - 5 ns
     - 0.40 s
     - 78.03 dB
     - -83.6, -83.1 dBc
   * - trapezoidal, reltol 1e-3, KLU, bypass
     - 10 ns
     - 0.42 s
     - 78.50 dB
     - -83.8, -83.7 dBc
   * - gear, reltol 1e-3, KLU, bypass
     - 2 ns
     - 0.87 s
     - 81.31 dB
     - -89.1, -85.1 dBc
   * - trapezoidal, reltol 1e-4, KLU, bypass
     - 5 ns
     - 1.26 s
     - 82.65 dB
     - -89.5, -87.2 dBc

The ideal loop reads 82.82 dB, -93.3 and -89.1 dBc on the same record, where
the harmonic figures are the noise in those bins. The top-level benches use
gear at reltol 1e-3 with a 2 ns step limit. At that rate top_spectrum takes
about 60 minutes of CPU at tt and top_sine about 11 minutes a corner, both
inside a CI run because signoff runs the benches side by side.

2.1 Extracted top level
-----------------------

Magic writes every finger as its own device, which took the OTA from 37 to
120 MOSFETs, and keeps the 56 shorted dummy units of each integ1_sc array. The
leaves are therefore simulated on the project's own netlists (make merged),
built from Magic's extraction by layout/merge_parallel.py, which merges
parallel fingers into nf devices, drops the shorted dummies and keeps every
other element. That brings the OTA to 45 devices and integ1_sc from 163 to
107. The options were then compared on the 160-clock top_sine record at tt
(settle 64, nclk 96) with both leaves extracted, three runs side by side, each
signoff sim on the deck with only its options or netlists changed, on 23
December 2026. The residual is that of section 2, from the written records.

.. list-table::
   :header-rows: 1

   * - Netlists
     - Options
     - Step limit
     - CPU of 160 clocks
     - Step residual, RMS
   * - Magic's
     - gear, reltol 1e-3
     - 2 ns
     - 221.9 s
     - 23.8 uV
   * - Magic's
     - gear, reltol 1e-3, chgtol 3e-14
     - 5 ns
     - 159.9 s
     - 18.3 uV
   * - merged
     - gear, reltol 1e-3, chgtol 3e-14
     - 5 ns
     - 109.8 s
     - 25.9 uV
   * - merged
     - gear, reltol 1e-3, chgtol 3e-14
     - 10 ns
     - 106.7 s
     - 20.8 uV
   * - merged
     - gear, reltol 1e-3, chgtol 5e-14
     - 5 ns
     - 91.4 s
     - 22.8 uV
   * - merged
     - gear, reltol 1e-3, chgtol 3e-14, trtol 10
     - 5 ns
     - 83.3 s
     - 22.7 uV

The merged netlists save a third of the time, more than the fifth that signing
off on them requires. On the schematic, chgtol of 1e-13 had halved the time
but doubled the residual (67.7 against 23.0 uV), while itl4 of 40 and maxord
of 3 changed nothing, so the rejected points were truncation rejections. A
diagnostic run with a plain capacitor in place of the kit's MIM subcircuit,
never used for a figure, ran 16 % faster.

The last line was then run on the whole 4160-clock top_spectrum record at tt,
both leaves extracted. It took 2307 s of CPU, 0.555 s a clock, and read an
SNDR of 84.33 dB with in-band H3 and H5 at -104.0 and -92.0 dBc, against
-89.1 and -85.1 dBc for the schematic run of the first cut. top_sine at
ff_hot with the same options read a sampled X1 peak of 27.4 %, so the looser
trtol made no wrong decisions there. The top-level benches use these options.
At ss_cold the residual read about 100 uV with the old options and the new
alike (101.8 and 112.2 uV), which came from the 12 um DAC pull-ups of section
1.5 and not from the options.

2.2 CPU of each bench
---------------------

The floor of switch_sfdr was taken with make switch_floor at tt, the same deck
and tolerances with a resistor in place of each switch. It read an SFDR of
164.7 dB, so the bench's own spurs lie far under -110 dBc, and took 8.0 s of
CPU against 253 s for the deck with switches in an earlier CI run of the same
deck.

The rate run (make rate, top_sine with nclk of 32, 96 clocks with the 64 of
settling) took 76.0 s at tt and 69.5 s at ss_cold with the chosen options,
about 0.8 s a clock, before the leaves were extracted. The extracted top
level then ran 0.555 s a clock over the whole top_spectrum record (section
2.1), against the target of 0.45 s.

The table below gives the CPU seconds of each bench in the CI run of
23 December 2026 on a fresh clone of commit 08bd5db, read from the Total
analysis time lines that each deck prints (the model's line is the sum of the
ngspice runs of its command, without the SystemVerilog model). Both
configurations ran side by side, and the run took 3204 s (53.4 minutes) of
wall time on 8 cores, inside the 59 minutes of the first cut but over the aim
of 30 minutes. top_spectrum, now 4225 clocks with the controller's reset
hold, sets the spec phase (2570 s). The planted faults then took 621 s, most
of it cg_crossed_model, which reruns the model bench at every corner
(1267.8 s of ngspice CPU). cg_crossed took 298.6 s, pair_swapped 1.1 s and
startup_disabled 0.3 s, and run_counts_in_reset runs no ngspice.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
     - Runs
   * - top_spectrum
     - 2566
     - (not run)
     - (not run)
     - 1
   * - top_sine
     - 771.0
     - 726.3
     - 746.8
     - 3
   * - model (ngspice part)
     - 1081
     - 1078
     - 1053
     - 3
   * - int1_step (integrator1.toml)
     - 425.0
     - 435.7
     - 426.1
     - 3
   * - switch_sfdr
     - 181.0
     - 174.3
     - 174.5
     - 3 and 3 mismatch (556.2 s for the samples)
   * - ota1_slew
     - 328.7
     - 161.3
     - 142.7
     - 3
   * - int1_settle
     - 155.5
     - 162.5
     - 176.7
     - 3
   * - int1_resonator
     - 112.5
     - 107.3
     - 108.8
     - 3
   * - comparator
     - 13.1
     - 12.3
     - 12.1
     - 3
   * - clock_gen
     - 3.0
     - 2.9
     - 2.9
     - 3
   * - ota1_loop
     - 3.5
     - 4.5
     - 3.1
     - 3 and 10 mismatch (32.3 s for the samples)
   * - ota_op
     - 2.6
     - 2.7
     - 2.7
     - 3
   * - ota2_loop
     - 0.5
     - 0.4
     - 0.4
     - 3
   * - bias_startup
     - 0.1
     - 0.1
     - 0.1
     - 3
   * - int1_op
     - 0.0
     - 0.0
     - 0.0
     - 3

The CI run of 23 December 2026 on a fresh clone of commit ff82848, with the
same decks and tolerances, took 1834 s (30.6 minutes) of wall time. Its
top_spectrum took 1458.7 s of CPU and top_sine 373.8, 372.2 and 396.8 s, about
half the figures above for the same decks, so that host ran each deck faster;
the table above stays the record of the earlier run.

The CI run of 24 December 2026 on a fresh clone of commit 4c9373e, which
added int1_reset and int1_noise's read across Cs1 and rewrote ota1_slew and
int1_step, took 10283 s of CPU (modulator 9579 s, integrator1 651 s) and
3222 s of wall time. Other runs shared the 8 cores during it, so only its CPU
is compared. At tt top_spectrum took 2573 s of ngspice time, ota1_slew 381 s
and the new int1_reset 114 s.

3 Rows met late
===============

3.1 SNDR on the model
---------------------

The sndr row (at least 80 dB on the worst tone of the set, every corner) was
not met in the first three attempts below and is met in the fourth. Each
attempt ran the model bench (signoff sim signoff/modulator.toml model) on the
extracted leaves, on 23 December 2026. bias_gen is drawn as a schematic, so
the second and third attempts changed its OTA1 reference mirror (xmib1) and
needed no new layout. The fourth changed no circuit: it changed how
int1_settle reads the step error that the model takes (section 1.11).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - 1, the design as drawn
     - OTA1 reference 3 uA
     - 77.98
     - 78.88
     - 78.16
   * - 2
     - OTA1 reference 4 uA
     - 79.23
     - (not run)
     - (not run)
   * - 3
     - OTA1 reference 5 uA
     - 79.59
     - (not run)
     - 79.88
   * - 4
     - 3 uA; X1 read 1 ns before each edge
     - 79.42
     - 74.75
     - 80.11
   * - 4, adopted
     - 3 uA; charge on Ci1, state steps
     - 81.78
     - 81.50
     - 81.56

Attempt 1 split the loss into its two causes (section 1.10, item 1). More
current in OTA1 sped up its settling, and the +-0.3 step errors at tt fell
from +0.076 and +0.019 % to +0.055 and -0.004 % (4 uA) and +0.039 and
-0.022 % (5 uA). At ff_hot with 5 uA the +-1.0 steps still read -0.045 and
-0.051 %, and the sampled noise rose from 302.7 to 309.8 uV a sample. The gain
per step of current fell from 1.25 dB to 0.36 dB at tt, so the row was not
reached by bias alone, and the 5 uA reference would take the supply power at
tt from 162 to about 228 uW. The design keeps 3 uA.

The step error of attempts 1 to 3 was mostly the read of section 1.11. With
the state steps the model's step errors are a gain error of about 0.03 % at
every corner, except the +0.3 step, which reads 0.025 to 0.037 % below the
rest (-0.003, +0.010 and +0.003 % at tt, ss_cold and ff_hot; the cause was
not traced), and the row is met with 1.5 to
1.8 dB to spare. The thermal noise is unchanged: the model without noise and
without step error (sndr_worst_tone_quiet_db and sndr_worst_tone_linear_db)
is printed beside it in each run.

The CI run of 23 December 2026 on a fresh clone of commit ff82848 read the
same figures (81.78, 81.50 and 81.56 dB, worst tones in its log), and the
planted crossed-Cg patch, run through the model bench, took sndr to 74.59 to
75.78 dB, so signoff counts that fault.

The transistor record gives a check on the model. top_spectrum at tt, with
no thermal noise in ngspice, read 83.69 dB in that run (-3 dBFS at 3 kHz,
4096 clocks, 11 noise bins after the signal and DC bins). The model with the
tt parameters of the run and no noise read 85.94 dB on its own 4096-clock
record of the same tone and 85.99 dB on 65536 clocks; with the step errors of
the old read, 81.83 and 82.34 dB; with no step error, 94.59 and 87.30 dB.
The same model with a seeded input noise of 70, 140 and 200 uV RMS a sample
read 83.71, 89.01 and 84.31 dB on 4096 clocks, so a 4096-clock figure moves
by several dB from one sequence to the next. These model runs were made by
hand on the run's parameters and not kept. The transistor record lies 2.3 dB
under the model without noise, inside that spread; the simulator's own step
residual (section 2) and the ph1 read transient of section 1.11, which the
model leaves out, were not separated on this record.

Lowering OTA1's sampled noise was tried on copies of the int1_noise and
ota1_loop decks (schematic OTA, by hand, 23 December 2026), none adopted:

.. list-table::
   :header-rows: 1

   * - Change to OTA1
     - Noise at ff_hot
     - Loop unity, phase margin at ff_hot
   * - none
     - 293.5 uV
     - 26.5 MHz, 102 deg
   * - Rc of l = 4 (half)
     - 269.0 uV
     - 21.8 MHz, 84 deg
   * - Cc doubled (a cap_mim_m3_2 over each Cc)
     - 274.6 uV
     - 14.8 MHz, 117 deg
   * - Cc doubled, Rc of l = 4
     - 240.4 uV
     - 11.6 MHz, 94 deg
   * - Cc doubled, Rc of l = 4, 4 uA reference
     - 243.5 uV
     - 14.8 MHz, 99 deg
   * - 2 uA reference
     - 286.8 uV
     - 17.1 MHz, 94 deg

The sampled noise does not fall as 1/Cc, because about half of it lies
between 30 MHz and 300 MHz, above the loop's unity gain, where Rc decouples
Cc from the output. A smaller Rc lowers it by 8 % for 18 deg of phase margin.
Each change needs a new OTA layout, and each halving of the bandwidth costs
settling at ss_cold, so the noise stays in the pending list
(noise_integrator1) as a design target for the fourth-order loop. The OTA was
then redrawn for noise (section 1.15).

3.2 Model sweeps
----------------

post/model_sweeps.py (what make sweeps runs) was given the model bench
folders of the CI run of 23 December 2026 on a fresh clone of commit ff82848
(leaves extracted, state steps), with the thermal noise estimate. It ran a 1062.5 Hz tone from -80 to 0 dBFS in 5 dB steps and
-3 dBFS tones from 0.5 to 16 kHz in 500 Hz steps, at each corner. Every point
ran. The figures below summarise them, and doc/figures/sndr_amplitude.png
and doc/figures/sndr_frequency.png plot them. The sweeps of commit 26805da,
with the step errors of the old read, had put the worst -3 dBFS tone at
79.30, 78.77 and 79.14 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak SNDR against level
     - SNDR at 0 dBFS
     - Worst -3 dBFS tone
     - Tones under 80 dB
   * - tt
     - 81.76 dB at -5 dBFS
     - 49.5 dB (overload)
     - 81.86 dB at 500 Hz
     - none
   * - ss_cold
     - 83.72 dB at -5 dBFS
     - 48.9 dB (overload)
     - 82.06 dB at 500 Hz
     - none
   * - ff_hot
     - 82.24 dB at -5 dBFS
     - 49.5 dB (overload)
     - 81.62 dB at 500 Hz
     - none

The sweep's tones lie on a 500 Hz grid of 65536 clocks, not on the bins of
the sndr row's tone set, so its worst tone may read above that row.
