int1_noise_tran: integrator1 clocked, seeded noise at the OTA input

* =============================================================================
* int1_noise_tran.sp        clocked check of the sampled-noise estimate
* =============================================================================

* Devices are silent in a transient, so OTA1's input noise is stood in for by
* a seeded Gaussian source in series with its p input, a new value every
* tnoise. The charge that Cs1 holds when ph2 opens is the charge that stays on
* Ci1, so the record keeps every time point of the voltage across Cs1, of X1
* across Ci1, of the source and of both phases, and the script samples them
* between ph2 and ph1.
*
* U is zero and V alternates, so X1 steps between 0 and a1 and the record
* holds one deterministic value for each parity. Integrator2 is held in reset.

.include $ROOT/cells/integrator2.spice

.param fs     = 4.096e6
.param tclk   = {1/fs}
.param tu     = {tclk/4}
.param nclk   = 4096
.param settle = 16
.param sigma  = 6m
.param tnoise = 4n

* -----------------------------------------------------------------------------
* Supply, references and clock
* -----------------------------------------------------------------------------
vdd   vdd    0      {vdd}
vrp   vrp_s  0      1.4
rrp   vrp_s  vrefp  20
vrn   vrn_s  0      0.4
rrn   vrn_s  vrefn  20
vcm   vcm_s  0      0.9
rcm   vcm_s  vcm    20
vck   ck_s   0      pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rck   ck_s   clk    50
ven   en     0      {vdd}
vrst  rst_s  0      pwl(0 {vdd} {10*tclk} {vdd} {10*tclk+1n} 0)
rrst  rst_s  rst    50

* -----------------------------------------------------------------------------
* Input at zero, decision alternating in mid ph1
* -----------------------------------------------------------------------------
vip   vip_s  0      0.9
rip   vip_s  vinp   200
vin   vin_s  0      0.9
rin   vin_s  vinn   200
vd    d      0      pulse(0 {vdd} {tu} 1n 1n {tclk-1n} {2*tclk})
edb   db     0      vdd    d      1

* -----------------------------------------------------------------------------
* First integrator, noise source between integ1_sc and the OTA
* -----------------------------------------------------------------------------
xclk  clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vdd 0 clock_gen
xbias en ib1 ib2 vcmi vdd 0 bias_gen
xswp  vinp bpp ph1d ph1db vdd 0 boot_switch
xswn  vinn bpn ph1d ph1db vdd 0 boot_switch
xsc   bpp bpn vgp vgn x1p x1n x2p x2n vcmi vrefp vrefn d db
+     ph1 ph1d ph1db ph2 ph2d ph2db rst vdd 0 integ1_sc
vnz   otainp vgp    dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
xota  otainp vgn x1p x1n vcm ib1 ph1 ph1b ph2 ph2b vdd 0 ota
xint2 x1p x1n x2p x2n vcmi vcm ib2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd vdd 0 integrator2
xadd  vinp vinn x1p x1n x2p x2n sump sumn vcm ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 adder

.options method=gear reltol=1e-3
.tran {tclk/16} {(settle+nclk)*tclk} {settle*tclk} {tnoise}


.csparam sigma  = {sigma}
.csparam tnoise = {tnoise}

.control
save v(xsc.tpp) v(xsc.tpn) v(bpp) v(bpn) v(x1p) v(x1n) v(vgp) v(vgn) v(otainp) v(ph1) v(ph2)
run
let cs1 = v(xsc.tpp) - v(bpp) - v(xsc.tpn) + v(bpn)
let x1 = v(x1p) - v(x1n) + v(vgp) - v(vgn)
let vnoise = v(otainp) - v(vgp)
let ph1 = v(ph1)
let ph2 = v(ph2)
set wr_singlescale
set wr_vecnames
wrdata int1_noise_tran.txt cs1 x1 vnoise ph1 ph2
let sigma_uv = 1e6*$&sigma
let tnoise_ns = 1e9*$&tnoise
echo "sigma_uv = $&sigma_uv"
echo "tnoise_ns = $&tnoise_ns"
rusage time
.endc

.end
