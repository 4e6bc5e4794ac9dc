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
23 December 2026 on a fresh clone of commit ff82848 (`.ci/run`, 1834 s of
wall time on 8 cores). `signoff run signoff/integrator1.toml` and
`signoff run signoff/modulator.toml` both ended in SIGNOFF PASS, with every
planted fault caught. The dr row is a stretch row and is not met at ff_hot
(86.94 dB against 88 dB); it stands in `signoff/pending` with OTA1's noise
budget, which is missed by a factor of eight at ff_hot. The sndr row was met
after the first integrator's step error was read from the charge it keeps
(`doc/design_notes.rst`, sections 1.11 and 3.1).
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
| sndr | at least 80 | dB | 81.78 | 81.499 | 81.5644 |  | model |
| dr | at least 88 (stretch) | dB | 88.2161 | 88.123 | 86.9384 |  | model |
| model_agreement | at most 10 | % | 0.052 | 0.0983 | 0.0581 |  | model |
| int1_swing | at most 35 | % | 23.3917 | 23.3219 | 25.5584 |  | extracted integ1_sc and ota |
| top_gain_error | at most 1 | % | 0.0179 | 0.0034 | 0.0074 |  | extracted integ1_sc and ota |
| power | at most 300 | uW | 161.785 |  |  |  | extracted integ1_sc and ota |
| ota1_gain | at least 60 | dB | 71.8905 | 72.6973 | 66.1923 |  | extracted integ1_sc and ota |
| ota1_gain_mismatch | at least 60 | dB |  |  |  | 71.8025 (10 samples) | extracted integ1_sc and ota |
| ota1_pm | at least 60 | deg | 94.9705 | 96.0588 | 93.6756 |  | extracted integ1_sc and ota |
| ota1_cm_pm | at least 45 | deg | 68.5588 | 68.8624 | 67.653 |  | extracted integ1_sc and ota |
| ota1_slew | at least 5 | V/us | 22.9729 | 13.0753 | 35.3339 |  | extracted integ1_sc and ota |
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
| int1_vg_min | at least -0.05 | V | 0.0783509 | 0.114452 | 0.0641328 |  | extracted integ1_sc and ota |
| int1_settling | at most 0.1 | % | 0.0348781 | 0.04162 | 0.0357593 |  | extracted integ1_sc and ota |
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
| integrator1_slew | at least 5 | V/us | 22.4916 | 13.2965 | 35.2601 |  | layout |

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

## 2 Use

A fresh machine needs the tools listed in section 3. Then:

| Command | What it does |
|---|---|
| `make check` | validates the sign-off configuration and runs the tests of the measurement code |
| `make layout` | draws ota, integ1_sc and integrator1 with Magic into `build/layout/` |
| `make merged` | extracts the two leaves and writes their simulated netlists, with parallel fingers merged, into `build/merged/` |
| `make BENCH-tt`, `-ss_cold`, `-ff_hot`, `-mc` | one bench at one corner, or over 10 mismatch samples (after `make merged`) |
| `make demo` | runs the whole modulator at tt for 4160 clocks, prints its SNDR and writes `doc/figures/spectrum_tt.png` (about 40 CPU minutes) |
| `make flow` | runs the controller through the stock OpenROAD flow into `build/flow/` and prints its violations and the slack at the slow and fast corners (about 2 minutes) |
| `make tones` | worst SNDR of the ideal loop over the tone set, with and without the resonator |
| `make sweeps` | model SNDR against input level and tone frequency at every corner, into `build/sweeps/` and `doc/figures/sndr_*.png` |
| `make crossings` | each block's shortest bench at the five crossings of `benches/crossings.toml` |
| `make overload` | the whole modulator at ss_cold, reset by the controller on a held overload and then converting a -6 dBFS tone, into `build/overload/` (about 25 CPU minutes) |
| `make layout_figure` | writes `doc/figures/integrator1_layout.png` with KLayout |
| `make logic` | runs the controller's self-checking bench around the loop model and its reset test in Icarus, logs in `build/logic/` |
| `make datasheet RUN=...` | writes the datasheet's result tables and plots from a sign-off run folder (default `build/signoff`) |
| `make signoff` | both sign-off configurations, as CI runs them |

## 3 Tools

The project needs ngspice 45, Magic, Netgen and KLayout (with its Python
module in `$PYTHON_EXE`), the SKY130 kit in `$PDK_ROOT`, Python 3 with NumPy
and pytest, gnuplot for the plots, and `signoff`, the sign-off command
installed on the design machines. The whole-modulator benches run the
controller in Icarus Verilog through ngspice's d_cosim (its `ivlng` library),
and the controller's layout needs Yosys, OpenROAD and the OpenROAD flow
scripts in `$FLOW_HOME`. `signoff run signoff/modulator.toml` judges
every bench against the specification's limits, which are kept in
`signoff/modulator.limits.toml`. `signoff run signoff/integrator1.toml` judges
the drawn first integrator as one cell: DRC in KLayout and Magic, LVS,
extraction and its slew bench. Only a run whose last line is SIGNOFF PASS is
signed off. A figure or part not yet met stands in `signoff/pending`, with its
reason, and CI prints that list.

The controller's benches are compiled and run by Icarus Verilog 13
(`iverilog -g2012`).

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
