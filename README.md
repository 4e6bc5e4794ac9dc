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

## 1 Results

The table below holds every row of the sign-off from the CI run of
22 December 2026 on a fresh clone of commit 4afe418 (`signoff run
signoff/modulator.toml`, verdict SIGNOFF OPEN). Every figure is from
transistor-level schematic simulation, with estimated wire loads and no
extracted layout. The rows marked not measured belong to the model, the
control logic and its flow, which are not built yet and stand in
`signoff/pending`. The table was written by `post/results_table.py` from that
run's `spec/values.csv`.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Mismatch, worst | Source |
|---|---|---|---|---|---|---|---|
| top_sndr | at least 70 | dB | 81.31 |  |  |  | schematic |
| sndr | at least 80 | dB |  |  |  |  | not measured |
| dr | at least 88 (stretch) | dB |  |  |  |  | not measured |
| model_agreement | at most 10 | % |  |  |  |  | not measured |
| int1_swing | at most 35 | % | 24.8877 | 23.9904 | 23.5012 |  | schematic |
| top_gain_error | at most 1 | % | 0.0403 | 0.0351 | 0.0546 |  | schematic |
| power | at most 300 | uW | 137.392 |  |  |  | schematic |
| ota1_gain | at least 60 | dB | 73.5098 | 74.1546 | 69.0769 |  | schematic |
| ota1_gain_mismatch | at least 60 | dB |  |  |  | 73.4731 (10 samples) | schematic |
| ota1_pm | at least 60 | deg | 74.2132 | 73.9038 | 74.1842 |  | schematic |
| ota1_cm_pm | at least 45 | deg | 65.4238 | 65.0412 | 65.0989 |  | schematic |
| ota1_slew | at least 5 | V/us | 58.1784 | 47.7734 | 69.603 |  | schematic |
| ota2_pm | at least 60 | deg | 82.1585 | 80.0041 | 83.9659 |  | schematic |
| ota2_cm_pm | at least 45 | deg | 66.8914 | 65.5979 | 67.3975 |  | schematic |
| switch_sfdr | at least 90 | dB | 117.63 | 132.24 | 111.56 |  | schematic |
| switch_sfdr_mismatch | at least 90 | dB |  |  |  | 118.67 (3 samples) | schematic |
| bias_startup | at most 10 | us | 0.870953 | 1.26511 | 0.49196 |  | schematic |
| logic_bench | at most 0 |  |  |  |  |  | not measured |
| logic_reset | at most 0 |  |  |  |  |  | not measured |
| flow_violations | at most 0 |  |  |  |  |  | not measured |
| flow_slack_slow | at least 0 | ns |  |  |  |  | not measured |
| flow_slack_fast | at least 0 | ns |  |  |  |  | not measured |
| ota_tail_headroom | at least 0.1 | V | 0.702864 | 0.464988 | 0.952469 |  | schematic |
| dac_switch_ron | at most 2000 | ohm | 846.117 | 924.213 | 817.766 |  | schematic |
| int2_track_ron | at most 19000 | ohm | 4834.1 | 10712.2 | 2153.52 |  | schematic |
| comparator_decision | at least 1 |  | 1.0 | 1.0 | 1.0 |  | schematic |
| comparator_margin | at least 1 | ns | 6.6393 | 8.242 | 5.6572 |  | schematic |
| clock_gap | at least 4 | ns | 5.518514 | 6.90662 | 4.720671 |  | schematic |
| clock_gap_max | at most 8 | ns | 5.543276 | 6.938507 | 4.745108 |  | schematic |
| clock_delay_ph1 | at least 1.5 | ns | 2.096228 | 2.727663 | 1.70402 |  | schematic |
| clock_delay_ph1_max | at most 3 | ns | 2.138707 | 2.78476 | 1.756998 |  | schematic |
| clock_delay_ph2 | at least 1.5 | ns | 2.1248 | 2.761221 | 1.725989 |  | schematic |
| clock_delay_ph2_max | at most 3 | ns | 2.155221 | 2.805338 | 1.765619 |  | schematic |

The power row is judged at tt only. The same top_sine runs read 101.9 uW at
ss_cold and 202.2 uW at ff_hot. The top_spectrum record of that run, a -3 dBFS
tone at 3 kHz over 4096 clocks at tt, also gives in-band third and fifth
harmonics of -89.1 and -85.1 dBc, which are the noise in those bins (the
ideal loop reads -93.3 and -89.1 dBc). Its spectrum is
`doc/figures/spectrum_tt.png`, described in `doc/datasheet.rst`.

## 2 Use

A fresh machine needs the tools listed in section 3. Then:

| Command | What it does |
|---|---|
| `make check` | validates the sign-off configuration and runs the tests of the measurement code |
| `make layout` | draws ota, integ1_sc and integrator1 with Magic into `build/layout/` |
| `make merged` | extracts the two leaves and writes their simulated netlists, with parallel fingers merged, into `build/merged/` |
| `make BENCH-tt`, `-ss_cold`, `-ff_hot`, `-mc` | one bench at one corner, or over 10 mismatch samples (after `make merged`) |
| `make demo` | runs the whole modulator at tt for 4160 clocks, prints its SNDR and writes `doc/figures/spectrum_tt.png` (about 40 CPU minutes) |
| `make tones` | worst SNDR of the ideal loop over the tone set, with and without the resonator |
| `make sweeps` | model SNDR against input level and tone frequency at every corner, into `build/sweeps/` and `doc/figures/sndr_*.png` |
| `make crossings` | each block's shortest bench at the five crossings of `benches/crossings.toml` |
| `make layout_figure` | writes `doc/figures/integrator1_layout.png` with KLayout |
| `make signoff` | both sign-off configurations, as CI runs them |

## 3 Tools

The project needs ngspice 45, Magic, Netgen and KLayout (with its Python
module in `$PYTHON_EXE`), the SKY130 kit in `$PDK_ROOT`, Python 3 with NumPy
and pytest, gnuplot for the plots, and `signoff`, the sign-off command
installed on the design machines. `signoff run signoff/modulator.toml` judges
every bench against the specification's limits, which are kept in
`signoff/modulator.limits.toml`. `signoff run signoff/integrator1.toml` judges
the drawn first integrator as one cell: DRC in KLayout and Magic, LVS,
extraction and its slew bench. Only a run whose last line is SIGNOFF PASS is
signed off. A figure or part not yet met stands in `signoff/pending`, with its
reason, and CI prints that list.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, and the wrappers integrator1, integrator2 and dsm2 |
| `layout/` | Magic scripts of the drawn cells, the netlist builder for the extracted leaves and the layout plot |
| `benches/` | ngspice testbenches, one a file |
| `post/` | measurement code that reads the benches' records |
| `tests/` | tests of the measurement code and the netlist builder, planted faults |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, design notes and figures |
