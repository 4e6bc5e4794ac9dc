dsm2_dc: dsm2 at half-scale DC, states and decisions for the model

* =============================================================================
* dsm2_dc.sp        whole modulator, 256 clocks at DC +0.5
* =============================================================================

* The controller releases dsm2's reset at clock 68, and the model takes the 256
* clocks from the eighth after it, because the first integrator recovers from
* reset over the first seven at ss_cold. The input source is a sine of 1 Hz turned
* by 90 degrees, which holds 0.25 V a side to within 1e-7 over the run, because
* the harness only has a sine source.

.param fs     = 4.096e6
.param fin    = 1
.param amp    = 0.25
.param settle = 68
.param nclk   = 266
.param vrp    = 1.4
.param vrn    = 0.4

.include $ROOT/benches/dsm2_harness.inc

.tran 1n {tstop} 0 5n
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.ph1) v(dout) v(rst)

.csparam fclk   = {fs}
.csparam vhalf  = {vdd/2}

.control
* ngspice drops trtol to 1 in a deck with XSPICE devices, so the harness's
* value is set again.
set xtrtol=10

* controller build, in the run folder
shell echo +timescale+1ns/1ps | iverilog -g2012 -o dsm2_ctrl.vvp -c /dev/stdin $ROOT/rtl/dsm2_ctrl.sv
alter @vip[sin] = [ 0.9 0.25 1 0 0 90 ]
alter @vin[sin] = [ 0.9 -0.25 1 0 0 90 ]
run

* release of dsm2's reset by the controller
meas tran rst_fall when v(rst)=$&vhalf fall=1
let rst_release_clocks = rst_fall*fclk
echo "rst_release_clocks = $&rst_release_clocks"

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata dsm2_dc.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.ph1) v(dout)
rusage time
.endc

.end
