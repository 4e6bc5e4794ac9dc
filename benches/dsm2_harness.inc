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

.param tclk  = {1/fs}
.param tstop = {(settle+nclk)*tclk}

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
vck   ck_s   0      pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rck   ck_s   clk    50
ven   en_s   0      {vdd}
ren   en_s   en     50
vrst  rst_s  0      pwl(0 {vdd} {4*tclk} {vdd} {4*tclk+1n} 0)
rrst  rst_s  rst    50

* -----------------------------------------------------------------------------
* Modulator and its output load
* -----------------------------------------------------------------------------
xdut  vinp vinn vrefp vrefn vcm clk en rst dout vdd 0 dsm2
xff   clk dout 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
