# =============================================================================
# dsm2_ctrl.sdc        clock, port budgets and derates of dsm2_ctrl
# =============================================================================

# at_mean_arrival, from signoff's installation (README, section 2.1)
source /opt/signoff/sdc.tcl

set period 244.14

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {reset en bit_in}]
set_load 0.10 [get_ports dsm_rst]
set_load 0.02 [get_ports {dout overload}]

# -----------------------------------------------------------------------------
# Ports timed against dsm2
# -----------------------------------------------------------------------------
# dsm2 takes clk straight from the port, so these budgets count from clk there.
# bit_in is the comparator's decision. It may change from the falling edge of
# clk on and is valid from 15 ns after it.
set_input_delay -clock clk -clock_fall -max 15.0 [get_ports bit_in]
set_input_delay -clock clk -clock_fall -min 0.0  [get_ports bit_in]

# dsm_rst must settle before clk falls, when dsm2 next samples.
set_output_delay -clock clk -max [expr {0.5 * $period}] [get_ports dsm_rst]
set_output_delay -clock clk -min 0.0                     [get_ports dsm_rst]

# -----------------------------------------------------------------------------
# Ports timed against the chip's logic
# -----------------------------------------------------------------------------
# reset, en, dout and overload meet registers on the chip's own clock tree, so
# their budgets count from the mean clock arrival at this block's registers.
# Each side gets a fifth of the period for its wiring.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {0.2 * $period}] [get_ports {reset en}]
set_input_delay  {*}$outside -min 0.0                     [get_ports {reset en}]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {dout overload}]
set_output_delay {*}$outside -min 0.0                     [get_ports {dout overload}]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
