* =============================================================================
* dsm2_harness.inc        sources, source impedances and load around dsm2
* =============================================================================

.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/dsm2.spice

* Gear integration at reltol 1e-3. Trapezoidal integration ran twice as fast
* but put third and fifth harmonics near -84 dBc into the 4160-clock spectrum.
* chgtol 3e-14 and trtol 10 halve the time points against the defaults with the
* same step residual and in-band harmonics. A trtol of 20 let the comparator's
* regeneration fall inside one time step and decide wrong at ff_hot.
.options method=gear reltol=1e-3 chgtol=3e-14 trtol=10 klu bypass=1

* The run ends one clock after the record, so that the last decision reaches
* the retimed dout.
.param tclk  = {1/fs}
.param tstop = {(settle+nclk+1)*tclk}

* -----------------------------------------------------------------------------
* Supply, references and common mode
* -----------------------------------------------------------------------------
vdd   vdd    0      {vdd}
vrp   vrp_s  0      {vrp}
rrp   vrp_s  vrefp  20
vrn   vrn_s  0      {vrn}
rrn   vrn_s  vrefn  20
vcm   vcm_s  0      0.9
rcm   vcm_s  vcm    20

* -----------------------------------------------------------------------------
* Input, 200 ohm per side
* -----------------------------------------------------------------------------
vip   vip_s  0      sin(0.9 {amp} {fin})
rip   vip_s  vinp   200
vin   vin_s  0      sin(0.9 {-amp} {fin})
rin   vin_s  vinn   200

* -----------------------------------------------------------------------------
* Clock, enable and reset
* -----------------------------------------------------------------------------
* reset is released while clk is low, away from the recovery window of the
* controller's first count.
vck   ck_s   0      pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rck   ck_s   clk    50
ven   en_s   0      {vdd}
ren   en_s   en     50
vrst  rst_s  0      pwl(0 {vdd} {3.5*tclk} {vdd} {3.5*tclk+1n} 0)
rrst  rst_s  reset  50

* -----------------------------------------------------------------------------
* Controller, Icarus through d_cosim
* -----------------------------------------------------------------------------
* The input bridges only slice at mid-supply. The controller's own delay is
* the clock-to-output of sky130_fd_sc_hd__dfrtp_1 at tt with about 20 fF
* (0.4 ns), and its outputs ramp in 0.2 ns like that cell's.
actl_in   [clk reset en decision] [clk_d reset_d en_d decision_d] ctl_in
actl      [clk_d reset_d en_d decision_d] [dsm_rst_d dout_d overload_d] dsm2_ctrl
actl_out  [dsm_rst_d dout_d] [dsm_rst dout] ctl_out

.model ctl_in  adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model dsm2_ctrl d_cosim   simulation="ivlng" sim_args=["dsm2_ctrl.vvp"] delay=0.4n
.model ctl_out dac_bridge  out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

rdsm_rst  dsm_rst  rst  50

* -----------------------------------------------------------------------------
* Modulator and the controller's input load
* -----------------------------------------------------------------------------
xdut  vinp vinn vrefp vrefn vcm clk en rst decision vdd 0 dsm2
xff   clk decision 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
