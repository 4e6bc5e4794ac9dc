# quofeed_modulator

A second-order, single-bit, discrete-time delta-sigma modulator for the audio
front end of a hearing-aid chip on SKY130. It samples a differential input at
4.096 MHz and delivers a bitstream whose content in the 16 kHz band (OSR 128)
is the input. The loop is a feedforward loop with input feedforward: the input
and both integrator outputs are summed by a passive switched-capacitor adder
ahead of the comparator, so each integrator carries only shaped quantization
error and its OTA works with a small swing. A small resonator capacitor Cg
feeds X2 back into the first integrator, which moves the noise transfer
function's zeros from DC to about 10 kHz.

```
 vinp,vinn --> boot_switch --> integ1_sc + ota --X1--> integ2_sc + ota --X2--+
      |                           ^  ^                   |                 |
      |              V (DAC on Cs1)  -g X2 (Cg) <--------+-----------------+
      +--------------> adder <-------------------X1------+<----------------+
                         | U + 14 X1 + 14 X2
                         v
                     comparator (latch + SR) --> dout
 clk --> clock_gen --> ph1 ph1d ph2 ph2d phc        bias_gen --> ib1, ib2, vcmi
```

The circuits are hand-written SPICE on the kit's 1.8 V devices and
cap_mim_m3_1, one cell a file in `cells/`. The first integrator is drawn: its
OTA and its capacitor and switch cell are Magic scripts from the kit's device
generators in `layout/`, and a third script places both by abutment in one
cell, integrator1. Every bench that uses those two leaves simulates them
extracted. The reference, its common mode and the master clock come from the
testbench. Everything else, bias included, is in the IP.

A synthesisable controller (`rtl/dsm2_ctrl.sv`) holds the loop in reset for
64 clocks after reset and after enable, retimes the bitstream on the rising
clock edge and clears an overload (128 equal decisions) with a 4-clock reset
and a sticky flag. It acts in the whole-modulator benches through ngspice's
d_cosim and has been through the kit's stock OpenROAD flow. A real-number
SystemVerilog model of the loop (`model/dsm2_model.sv`) takes its
coefficients, leakage, step error, swing and thermal noise from the block
benches at each corner and judges the SNDR and dynamic range over long
records. The datasheet is `doc/datasheet.rst`.

## 1 Results

The tables below hold every row of the sign-off from the CI run of
24 December 2026 on a fresh clone of commit 4c9373e (`.ci/run`, 3222 s of
wall time and 10283 s of CPU on 8 cores that other runs shared).
`signoff run signoff/integrator1.toml` ended in SIGNOFF PASS and
`signoff run signoff/modulator.toml` in SIGNOFF OPEN, with every planted
fault caught. The only open row is ota1_noise_share: OTA1's sampled noise
through Cs1 is 1.6 to 1.8 times 4kT/Cs1 against 1.0, and it stands in
`signoff/pending` after four recorded attempts (`doc/design_notes.rst`,
section 1.15). The dr row, a stretch row, is met at every corner since the
noise estimate reads OTA1's noise across Cs1, which a clocked transient at
tt matched within 0.08 dB (section 1.14).
The transistor figures come from ngspice. The Source column names the leaves
that a row's bench simulated on their netlists built from the layout
(`make merged`, parallel fingers merged and every capacitance kept). The
other cells of those benches, and every cell of the benches marked schematic,
are schematics with estimated wire loads. The model rows come from the
SystemVerilog model on block figures taken at the same corner, with thermal
noise estimated from .noise. The two tables of rows were written by
`post/results_table.py` from that run's `spec/values.csv` and its netlists.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Mismatch, worst | Source |
|---|---|---|---|---|---|---|---|
| top_sndr | at least 70 | dB | 83.69 |  |  |  | extracted integ1_sc and ota |
| sndr | at least 80 | dB | 82.2588 | 82.5762 | 82.2544 |  | model |
| dr | at least 88 (stretch) | dB | 88.7919 | 88.0253 | 88.5512 |  | model |
| model_agreement | at most 10 | % | 0.052 | 0.0983 | 0.0581 |  | model |
| int1_swing | at most 35 | % | 23.3917 | 23.3219 | 25.5584 |  | extracted integ1_sc and ota |
| top_gain_error | at most 1 | % | 0.0179 | 0.0034 | 0.0074 |  | extracted integ1_sc and ota |
| power | at most 300 | uW | 161.785 |  |  |  | extracted integ1_sc and ota |
| ota1_gain | at least 60 | dB | 71.8905 | 72.6973 | 66.1923 |  | extracted integ1_sc and ota |
| ota1_gain_mismatch | at least 60 | dB |  |  |  | 71.8025 (10 samples) | extracted integ1_sc and ota |
| ota1_pm | at least 60 | deg | 94.9705 | 96.0588 | 93.6756 |  | extracted integ1_sc and ota |
| ota1_cm_pm | at least 45 | deg | 68.5588 | 68.8624 | 67.653 |  | extracted integ1_sc and ota |
| ota1_slew | at least 5 | V/us | 11.1922 | 9.27187 | 7.92861 |  | extracted integ1_sc and ota |
| ota2_pm | at least 60 | deg | 87.4986 | 86.4696 | 88.3377 |  | extracted ota |
| ota2_cm_pm | at least 45 | deg | 67.6087 | 66.876 | 67.6979 |  | extracted ota |
| switch_sfdr | at least 90 | dB | 117.63 | 132.24 | 111.56 |  | schematic |
| switch_sfdr_mismatch | at least 90 | dB |  |  |  | 118.67 (3 samples) | schematic |
| bias_startup | at most 10 | us | 0.870953 | 1.26511 | 0.49196 |  | schematic |
| logic_bench | at most 0 |  | 0.0 |  |  |  | RTL in Icarus |
| logic_reset | at most 0 |  | 0.0 |  |  |  | RTL in Icarus |
| flow_violations | at most 0 |  | 0.0 |  |  |  | OpenROAD flow |
| flow_slack_slow | at least 0 | ns | 0.8628 |  |  |  | OpenROAD flow |
| flow_slack_fast | at least 0 | ns | 0.0925 |  |  |  | OpenROAD flow |
| ota_tail_headroom | at least 0.1 | V | 0.701619 | 0.4636 | 0.951131 |  | extracted ota |
| dac_switch_ron | at most 2000 | ohm | 917.965 | 995.953 | 889.649 |  | extracted integ1_sc |
| int2_track_ron | at most 19000 | ohm | 5111.37 | 9845.46 | 2280.28 |  | extracted integ1_sc |
| resonator_g | at least 0.0004 and at most 0.0006 |  | 0.000493354 | 0.000554756 | 0.000435931 |  | extracted integ1_sc and ota |
| int1_vg_min | at least -0.05 | V | 0.0783333 | 0.114447 | 0.0641377 |  | extracted integ1_sc and ota |
| int1_settling | at most 0.1 | % | 0.0348781 | 0.04162 | 0.0357593 |  | extracted integ1_sc and ota |
| ota1_slew_off_side | at most 10 | % | 9.94255 | 9.42603 | 9.44209 |  | extracted integ1_sc and ota |
| int1_reset_step | at most 1 | % | 0.153542 | 0.115587 | 0.186238 |  | extracted integ1_sc and ota |
| ota1_noise_share | at most 1 |  | 1.75326 | 1.61324 | 1.81682 |  | extracted integ1_sc and ota |
| comparator_decision | at least 1 |  | 1.0 | 1.0 | 1.0 |  | schematic |
| comparator_margin | at least 1 | ns | 6.6393 | 8.242 | 5.6572 |  | schematic |
| clock_gap | at least 4 | ns | 5.518514 | 6.90662 | 4.720671 |  | schematic |
| clock_gap_max | at most 8 | ns | 5.543276 | 6.938507 | 4.745108 |  | schematic |
| clock_delay_ph1 | at least 1.5 | ns | 2.096228 | 2.727663 | 1.70402 |  | schematic |
| clock_delay_ph1_max | at most 3 | ns | 2.138707 | 2.78476 | 1.756998 |  | schematic |
| clock_delay_ph2 | at least 1.5 | ns | 2.1248 | 2.761221 | 1.725989 |  | schematic |
| clock_delay_ph2_max | at most 3 | ns | 2.155221 | 2.805338 | 1.765619 |  | schematic |

The drawn first integrator is judged as one cell, extracted by Magic with
capacitance only, in `signoff/integrator1.toml`. That run passed DRC in
KLayout and Magic, LVS and extraction, and its slew bench read:

| Row | Limit | Unit | tt | ss_cold | ff_hot | Mismatch, worst | Source |
|---|---|---|---|---|---|---|---|
| integrator1_slew | at least 5 | V/us | 11.4885 | 9.21165 | 8.81531 |  | layout |
| integrator1_slew_off_side | at most 10 | % | 9.68912 | 9.40618 | 8.46005 |  | layout |

The power row is judged at tt only. The same top_sine runs read
121.0 uW at ss_cold and 233.0 uW at ff_hot, and the reference supplied
1.7 uW at tt apart from the supply. The top_spectrum record, a -3 dBFS
tone at 3 kHz over 4096 clocks at tt with the controller acting, gives in-band
third and fifth harmonics of -94.5 and -87.1 dBc. The datasheet,
`doc/datasheet.rst`, gives the model's figures at each corner, the power by
block and the noise estimate.

The resonator keeps the ideal loop above 80 dB for every tone of the band
(`make tones`, 65536 clocks, -3 dBFS, 1 to 15 kHz in 1 kHz steps and every
bin from 4.4 to 5.4 kHz, `post/loop_tones.py` with each g). The worst tone
is given in the table below for the g that int1_resonator measured in the run
above. The SNDR row itself is judged on the model.

| Resonator | g | Worst tone | Worst SNDR, ideal loop |
|---|---|---|---|
| none | 0 | 5312.5 Hz | 78.12 dB |
| ff_hot | 4.359e-4 | 5312.5 Hz | 81.88 dB |
| tt | 4.934e-4 | 5250.0 Hz | 83.05 dB |
| ss_cold | 5.548e-4 | 5312.5 Hz | 82.77 dB |

## 2 Setup

The design machines carry every tool below, at the version that the tool
itself reported there. A new machine needs the same tools, the SKY130 kit and
the environment variables of section 2.2. `.ci/run` installs gnuplot, NumPy
and pytest, and stops with the name of any other tool, library or variable
that it needs and does not find.

### 2.1 Tools

The table below gives each tool and what needs it.

| Tool | Version | Needed by |
|---|---|---|
| signoff | 1.6c | `make check`, `make merged`, every bench target, `make signoff`, and the SDC of `make flow` |
| ngspice, with XSPICE and d_cosim's `ivlng` library | 45 | every bench |
| Icarus Verilog (`iverilog`, `vvp`, `libvvp.so`) | 13.0 | `make logic`, and the controller inside top_spectrum, top_sine and the model bench |
| Magic | 8.3.629 | `make layout`, extraction in `make merged` and in sign-off |
| Netgen | 1.5.321 | LVS in sign-off |
| KLayout, with its Python module in `$PYTHON_EXE` | 0.30.8, module 0.30.12 | DRC in sign-off, `make layout_figure` |
| Yosys (`read_slang` built in) | 0.69 | `make flow` |
| OpenROAD | 26Q2 | `make flow` |
| OpenROAD flow scripts, platform sky130hd | as installed in `$FLOW_HOME` | `make flow` |
| Python 3 with NumPy and pytest | 3.11.7, NumPy 2.4.6, pytest 9.2.0 | `make check`, every script in `post/` |
| gnuplot (Debian's gnuplot-nox) | 6.0.2 | the plots of `make demo`, `make datasheet` and `make sweeps` |
| GNU Make | 4.4.1 | every target |

`signoff` is the sign-off command of the design machines. It is installed in
`/opt/signoff` with its launcher in `/usr/local/bin`, runs on its own Python
(`/opt/eda/bin/python3`) and is no public package, so a machine without it
can run `make tones`, `make logic` and the tests of `post/` but cannot sign
off. `signoff help` is its manual. The same installation holds the SDC helper
`/opt/signoff/sdc.tcl`, which gives `at_mean_arrival`, and
`flow/dsm2_ctrl.sdc` sources it by that path, so `make flow` and the flow
bench need signoff in `/opt/signoff` as well.

The whole-modulator benches run the controller in Icarus through ngspice's
d_cosim model (`simulation="ivlng"` in `benches/dsm2_harness.inc`). ngspice
loads `ivlng.so` and `ivlng.vpi` from its code-model folder,
`/usr/local/lib/ngspice`, where `libvvp.so` lies beside them. Both are built
and installed by ngspice's own build with XSPICE, against an Icarus Verilog
that was built with `--enable-libvvp`. `.ci/run` checks for
`/usr/local/lib/ngspice/ivlng.so`. The deck compiles `rtl/dsm2_ctrl.sv` with
`iverilog -g2012` in each run folder.

The kit is sky130A in `$PDK_ROOT/sky130A`: the devices of sky130_fd_pr, the
cells and Liberty of sky130_fd_sc_hd for the controller's flow, and the set-up
of Magic, Netgen and KLayout in `libs.tech`.

### 2.2 Environment

The variables below are read by the project or by signoff. The examples are
the values of the design machines.

| Variable | Example | Read by |
|---|---|---|
| `PDK_ROOT` | `/opt/pdk` | the Makefile (kit check, Magic's `sky130A.magicrc`), `flow/config.mk`, `layout/plot_layout.py`, `post/model_bench.py`, signoff |
| `PDK` | `sky130A` | nothing in the project, since every path names sky130A; it is set on the design machines and may stay |
| `FLOW_HOME` | `/opt/orfs/flow` | `flow/run.sh`, `.ci/run`, signoff |
| `PYTHON_EXE` | `/opt/eda/bin/python3` | `make layout_figure`, signoff |

signoff falls back to `/opt/pdk`, `/opt/orfs/flow` and its own Python where
`PDK_ROOT`, `FLOW_HOME` or `PYTHON_EXE` is unset, but Magic, the flow and the
layout plot have no such default, so all of them must be set. Every target
that reads the kit first checks that `$PDK_ROOT/sky130A` exists, and stops at
once with the cause when it does not. Only `make check`, `tones`, `logic`,
`datasheet` and `clean` run without the kit.

signoff itself sets `SIGNOFF_DIR`, `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`,
`SIGNOFF_CORNER`, `SIGNOFF_VDD` and the other `SIGNOFF_*` variables for the
post scripts and command benches, and `ROOT` for the decks. They are never set
by hand, except that `make logic` gives `SIGNOFF_DIR=build/logic`. Nothing
reads `HOME`, and the setup works with an empty one.

The Makefile's own variables can be given on the command line.

| Variable | Default | Use |
|---|---|---|
| `PYTHON` | `python3` | Python of the tests and post scripts |
| `SIGNOFF` | `signoff` | sign-off command |
| `MAGIC` | `magic` | Magic of `make layout` |
| `RUN` | `build/signoff` | run folder of `make datasheet` |
| `RUN_COMMIT` | from `$(RUN)/run.txt`, else `git -C $(RUN) rev-parse --short HEAD` | commit that `make datasheet` names in every file it writes (for example `ff82848`) |
| `RUN_DATE` | from `$(RUN)/run.txt`, else the date of `$(RUN)/modulator/spec/values.csv` | date of that run, as `YYYY-MM-DD` (for example `2026-12-23`) |

`.ci/run` leaves `build/signoff/run.txt` with the commit and the date of its
run. A run folder that was copied without it, out of the clone that made it,
needs `RUN_COMMIT` and `RUN_DATE` given by hand.

A shell on a machine that has the tools is set up as follows.

```
export PDK_ROOT=/opt/pdk
export PDK=sky130A
export FLOW_HOME=/opt/orfs/flow
export PYTHON_EXE=/opt/eda/bin/python3
apt-get install -y gnuplot-nox
python3 -m pip install numpy pytest
make check
```

## 3 Use

The table below gives every target, what it writes and how long it takes.
Short targets were timed on a design machine (8 cores). The long ones are
taken from `doc/design_notes.rst`, section 2.2, as CPU time, which is also
the wall time of one ngspice run. Targets marked "committed" rewrite files that
are kept in the repository, so their changes are reviewed and committed with
the run they came from.

| Command | What it does and writes | Time |
|---|---|---|
| `make check` | validates `signoff/modulator.toml` and runs the tests in `tests/`, writing nothing | 16 s (33 s of CPU) |
| `make layout` | draws ota, integ1_sc and integrator1 with Magic into `build/layout/` | 5 s |
| `make merged` | `make layout`, then extracts the two leaves (`build/extracted/`) and writes their simulated netlists, with parallel fingers merged, into `build/merged/` | 8 s |
| `make BENCH-tt`, `-ss_cold`, `-ff_hot` | one bench of `signoff/modulator.toml` at one corner, into `build/bench/BENCH-CORNER/` (after `make merged`) | under a second (bias_startup, int1_op) to 43 minutes of CPU (top_spectrum) a corner, section 2.2 of the design notes gives each bench; int1_noise took 9 s at tt |
| `make BENCH` | the same at all three corners, into `build/bench/BENCH/` | three corners of the above |
| `make BENCH-mc` | the bench at tt with 10 mismatch samples on each row that has samples, into `build/bench/BENCH-mc/` | eleven runs of the bench where it has such rows |
| `make demo` | top_spectrum, a 4096-clock record of the whole modulator at tt, into `build/demo/`, prints its SNDR, rewrites `doc/figures/spectrum_tt.png` (committed) | 2566 s of CPU in the CI run of 08bd5db, 1459 s in that of ff82848 |
| `make flow` | the controller through the stock OpenROAD flow into `build/flow/`, prints its violations and the slack at the slow and fast corners | 127 s (157 s of CPU) |
| `make tones` | prints the ideal loop's worst SNDR over the tone set, with and without the resonator | 13 s |
| `make sweeps` | the model bench at each corner into `build/sweeps/CORNER/` where none is there, then the model SNDR against level and tone frequency into `build/sweeps/results/`, rewrites `doc/figures/sndr_amplitude.png` and `sndr_frequency.png` (committed) | 1053 to 1081 s of ngspice CPU a corner for the model bench; the sweeps themselves are not timed |
| `make crossings` | each block's shortest bench at the five crossings of `benches/crossings.toml`, into `build/crossings/BENCH/` | not timed; the same benches took 801 s of CPU at tt in section 2.2, so about 13 minutes a crossing |
| `make rate` | top_sine for 32 clocks at tt and ss_cold into `build/rate/`, prints the CPU time of each | 76.0 and 69.5 s of CPU, before the leaves were extracted |
| `make overload` | the whole modulator at ss_cold, reset by the controller on a held overload and then converting a -6 dBFS tone, into `build/overload/` | 1429 s of CPU (deck of 06541b0) |
| `make noise_table` | int1_noise at tt and ff_hot with ngspice's noise summary, prints the ph2 noise by contributor and the frequencies below which 25, 50 and 90 % of it lie, into `build/noise_table/` | under a minute |
| `make noise_check` | int1_noise with a reference source and a 4112-clock transient of integrator1 with the same seeded source at OTA1's input, prints the Cs1 term of both, into `build/noise_check/` | near two CPU hours |
| `make switch_floor` | the switch SFDR bench with resistors for switches into `build/floor/` | 8.0 s of CPU |
| `make layout_figure` | `make layout` where needed, then rewrites `doc/figures/integrator1_layout.png` with KLayout (committed) | under 1 s after `make layout` |
| `make logic` | the controller's self-checking bench around the loop model and its reset test in Icarus, logs in `build/logic/` | 1 s |
| `make datasheet RUN=...` | rewrites `doc/results_modulator.rst`, `doc/results_integrator1.rst`, `doc/table_model.rst`, `doc/table_power.rst`, `doc/table_noise.rst`, `doc/figures/spectrum_tt.png`, `x1_tt.png` and `ota1_loop_gain.png` from a sign-off run folder (committed), each naming the run's commit and date | not timed, since no run folder is kept on the design machines |
| `make signoff` | `make merged`, then both sign-off configurations one after the other, into `build/signoff/modulator/` and `build/signoff/integrator1/` | CI ran both side by side in 1834 s of wall time (commit ff82848) |
| `make clean` | removes `build/` | |
| `bash .ci/run` | what CI runs: installs gnuplot, NumPy and pytest, checks the tools, `make check`, `make merged`, both configurations side by side (logs in `build/ci/`), the pending list, and the wall and CPU time of each configuration and of the whole | as `make signoff` |

The bench names are read from `signoff/modulator.toml` each time make starts,
so a bench added there has its three kinds of target at once. logic and flow,
which signoff runs once with no corner, are run by `make logic` and
`make flow`. A corner target also runs the mismatch samples of the bench's
rows where it has any, at that corner: ota1_loop's 10 samples and
switch_sfdr's 3, because `signoff sim --corner X` runs them (only
`--samples 0` leaves them out). signoff spreads the runs of one target over
the machine's cores.

`signoff run signoff/modulator.toml` judges every bench against the
specification's limits, which are kept in `signoff/modulator.limits.toml`.
`signoff run signoff/integrator1.toml` judges the drawn first integrator as
one cell: DRC in KLayout and Magic, LVS, extraction and its slew bench. Only
a run whose last line is SIGNOFF PASS is signed off. A figure or part not yet
met stands in `signoff/pending`, with its reason, and CI prints that list.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, and the wrappers integrator1, integrator2 and dsm2 |
| `layout/` | Magic scripts of the drawn cells, the netlist builder for the extracted leaves and the layout plot |
| `benches/` | ngspice testbenches, one a file |
| `rtl/` | the controller in SystemVerilog |
| `model/` | the real-number model of the loop and its testbench |
| `tb/` | SystemVerilog testbenches of the controller and the script that runs them |
| `flow/` | ORFS configuration, SDC and run script of the controller |
| `post/` | measurement code that reads the benches' records |
| `tests/` | tests of the measurement code and the netlist builder, planted faults |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and figures |
