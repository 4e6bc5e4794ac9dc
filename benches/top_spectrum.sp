top_spectrum: dsm2 with a -3 dBFS tone at bin 3 of 4096

* =============================================================================
* top_spectrum.sp        whole modulator, 4096-clock spectrum record
* =============================================================================

* Bin 3 keeps the third and fifth harmonics (9 and 15 kHz) inside the band.
* 64 clocks cover reset and the CMFB's start-up, which takes about 20.
.param fs     = 4.096e6
.param fin    = {3*fs/4096}
.param amp    = 0.35355
.param settle = 64
.param nclk   = 4096
.param vrp    = 1.4
.param vrn    = 0.4

.include $ROOT/benches/dsm2_harness.inc

.tran 1n {tstop} 0 5n
.save v(xdut.ph1) v(dout) i(vdd)

.csparam t0   = {settle*tclk}
.csparam vsup = {vdd}

.control
run
meas tran idd avg i(vdd) from=$&t0
let power_uw = -idd*vsup*1e6
echo "power_uw = $&power_uw"
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata top_spectrum.txt v(xdut.ph1) v(dout)
rusage time
.endc

.end
