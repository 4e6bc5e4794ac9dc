top_sine: dsm2 with a -3 dBFS tone at fs/384

* =============================================================================
* top_sine.sp        whole modulator, short sine record
* =============================================================================

.param fs     = 4.096e6
.param fin    = {fs/384}
.param amp    = 0.35355
.param settle = 64
.param nclk   = 768
.param vrp    = 1.4
.param vrn    = 0.4

.include $ROOT/benches/dsm2_harness.inc

.tran 1n {tstop} 0 5n
.save v(xdut.x1p) v(xdut.x1n) v(xdut.ph1) v(dout) i(vdd) i(vrp) i(vrn)

.csparam t0     = {settle*tclk}
.csparam vsup   = {vdd}
.csparam ref_hi = {vrp}
.csparam ref_lo = {vrn}

.control
run

* power over the recorded clocks, reference apart
meas tran idd avg i(vdd) from=$&t0
meas tran irp avg i(vrp) from=$&t0
meas tran irn avg i(vrn) from=$&t0
let power_uw     = -idd*vsup*1e6
let ref_power_uw = -(irp*ref_hi + irn*ref_lo)*1e6
echo "power_uw = $&power_uw"
echo "ref_power_uw = $&ref_power_uw"

* waveforms for the sampled X1 and the bitstream
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata top_sine.txt v(xdut.x1p) v(xdut.x1n) v(xdut.ph1) v(dout)
rusage time
.endc

.end
