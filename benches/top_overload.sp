top_overload: dsm2 reset by the controller on a held overload, then a -6 dBFS tone

* =============================================================================
* top_overload.sp        whole modulator, overload reset and recovery
* =============================================================================

* The controller releases dsm2's power-on reset at clock 68. From clock 100 the
* input holds U = +1.3, so the bits run equal and the controller resets the
* loop for 4 clocks after 128 of them. The overload ends on the rising edge of
* that reset and a -6 dBFS tone at bin 3 of 2048 follows, so the record after
* the release starts from the reset alone.
*
* The harness's sources stay at 0.9 V (amp = 0). The overload and the tone go
* in as currents into its 200 ohm source resistors, the Norton form of a
* source in series with them.

.param fs      = 4.096e6
.param fin     = {3*fs/2048}
.param amp     = 0
.param tone    = 0.25
.param over    = 0.65
.param start   = 100
.param settle  = 260
.param nclk    = 2048
.param vrp     = 1.4
.param vrn     = 0.4

.include $ROOT/benches/dsm2_harness.inc

* -----------------------------------------------------------------------------
* Overload, latched off by the controller's reset
* -----------------------------------------------------------------------------
* lat starts at 1 V and is pulled to ground by the first rst after clock
* start. Its 1e12 ohm pull-up leaves it under 1e-3 V for the rest of the run.
vone   one    0      1
rlat   one    lat    1e12
clat   lat    0      10p
btrip  trip   0      v = (time > {start*tclk}) ? v(rst)/{vdd} : 0
slat   lat    0      trip   0      latch_switch
.model latch_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

bu     u      0      v = ((time > {start*tclk}) ? {over}*v(lat) : 0)
+                        + {tone}*(1 - v(lat))*sin(2*3.14159265358979*{fin}*time)
bovp   0      vinp   i = v(u)/200
bovn   0      vinn   i = -v(u)/200

.tran 1n {tstop} 0 5n
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.ph1) v(dout) v(rst) v(lat)

.csparam fclk   = {fs}
.csparam vhalf  = {vdd/2}
.csparam tstart = {start*tclk}

.control
* ngspice drops trtol to 1 in a deck with XSPICE devices, so the harness's
* value is set again.
set xtrtol=10

* controller build, in the run folder
shell echo +timescale+1ns/1ps | iverilog -g2012 -o dsm2_ctrl.vvp -c /dev/stdin $ROOT/rtl/dsm2_ctrl.sv
run

* power-on release, then the overload reset and its release
meas tran rst_fall when v(rst)=$&vhalf fall=1
meas tran over_rise when v(rst)=$&vhalf rise=1 from=$&tstart
meas tran over_fall when v(rst)=$&vhalf fall=1 from=$&over_rise
let rst_release_clocks      = rst_fall*fclk
let overload_reset_clocks   = over_rise*fclk
let overload_release_clocks = over_fall*fclk
echo "rst_release_clocks = $&rst_release_clocks"
echo "overload_reset_clocks = $&overload_reset_clocks"
echo "overload_release_clocks = $&overload_release_clocks"

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata top_overload.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.ph1) v(dout) v(rst) v(lat)
rusage time
.endc

.end
