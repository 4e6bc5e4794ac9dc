top_spectrum: dsm2 with a -3 dBFS tone at bin 3 of 4096

* =============================================================================
* top_spectrum.sp        whole modulator, 4096-clock spectrum record
* =============================================================================

* Bin 3 keeps the third and fifth harmonics (9 and 15 kHz) inside the band.
* The controller holds dsm2's rst until clock 68, and the record starts 60
* clocks later.
.param fs     = 4.096e6
.param fin    = {3*fs/4096}
.param amp    = 0.35355
.param settle = 128
.param nclk   = 4096
.param vrp    = 1.4
.param vrn    = 0.4

.include $ROOT/benches/dsm2_harness.inc

.tran 1n {tstop} 0 5n
.save v(xdut.ph1) v(dout) v(rst) i(vdd)

.csparam t0    = {settle*tclk}
.csparam vsup  = {vdd}
.csparam fclk  = {fs}
.csparam vhalf = {vdd/2}

.control
* ngspice drops trtol to 1 in a deck with XSPICE devices, which took 2.4 times
* the CPU, so the harness's value is set again.
set xtrtol=10

* controller build, in the run folder
shell echo +timescale+1ns/1ps | iverilog -g2012 -o dsm2_ctrl.vvp -c /dev/stdin $ROOT/rtl/dsm2_ctrl.sv
run
meas tran idd avg i(vdd) from=$&t0
let power_uw = -idd*vsup*1e6
echo "power_uw = $&power_uw"
meas tran rst_fall when v(rst)=$&vhalf fall=1
let rst_release_clocks = rst_fall*fclk
echo "rst_release_clocks = $&rst_release_clocks"
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata top_spectrum.txt v(xdut.ph1) v(dout)
rusage time
.endc

.end
