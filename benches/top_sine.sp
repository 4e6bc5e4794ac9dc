top_sine: dsm2 with a -3 dBFS tone at fs/384

* =============================================================================
* top_sine.sp        whole modulator, short sine record
* =============================================================================

* The controller holds dsm2's rst until clock 68, and the record starts 60
* clocks later.
.param fs     = 4.096e6
.param fin    = {fs/384}
.param amp    = 0.35355
.param settle = 128
.param nclk   = 768
.param vrp    = 1.4
.param vrn    = 0.4

.include $ROOT/benches/dsm2_harness.inc

.tran 1n {tstop} 0 5n
.save v(xdut.x1p) v(xdut.x1n) v(xdut.ph1) v(dout) v(rst) i(vdd) i(vrp) i(vrn)

.csparam t0     = {settle*tclk}
.csparam vsup   = {vdd}
.csparam ref_hi = {vrp}
.csparam ref_lo = {vrn}
.csparam fclk   = {fs}
.csparam vhalf  = {vdd/2}

.control
* ngspice drops trtol to 1 in a deck with XSPICE devices, which took 2.4 times
* the CPU, so the harness's value is set again.
set xtrtol=10

* controller build, in the run folder
shell echo +timescale+1ns/1ps | iverilog -g2012 -o dsm2_ctrl.vvp -c /dev/stdin $ROOT/rtl/dsm2_ctrl.sv
run

* power over the recorded clocks, reference apart
meas tran idd avg i(vdd) from=$&t0
meas tran irp avg i(vrp) from=$&t0
meas tran irn avg i(vrn) from=$&t0
let power_uw     = -idd*vsup*1e6
let ref_power_uw = -(irp*ref_hi + irn*ref_lo)*1e6
echo "power_uw = $&power_uw"
echo "ref_power_uw = $&ref_power_uw"

* release of dsm2's reset by the controller
meas tran rst_fall when v(rst)=$&vhalf fall=1
let rst_release_clocks = rst_fall*fclk
echo "rst_release_clocks = $&rst_release_clocks"

* waveforms for the sampled X1 and the bitstream
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata top_sine.txt v(xdut.x1p) v(xdut.x1n) v(xdut.ph1) v(dout)
rusage time
.endc

.end
