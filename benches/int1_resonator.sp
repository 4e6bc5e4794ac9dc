int1_resonator: resonator coefficient g of the first integrator, with its sign

* =============================================================================
* int1_resonator.sp        resonator coefficient from the X1 drift
* =============================================================================

* X2 is held at +0.4 V for 32 clocks and then at -0.4 V for 32 more, while the
* decision alternates and the input sits at its common mode. Each clock moves
* X1 by a1 (U - V) - g X2, so the alternating DAC cancels over each window and
* g is the difference of the two X1 drifts over 32 (0.4 + 0.4). Charge
* injection and DAC asymmetry drift X1 alike in both windows and cancel.
* integrator2 is held in reset, so Cs2 still loads X1 while X2 is the bench's.

.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

.param fs     = 4.096e6
.param tclk   = {1/fs}
.param x2diff = 0.4
.param first  = 28
.param window = 32

* -----------------------------------------------------------------------------
* Supply, references, input and clock
* -----------------------------------------------------------------------------
vdd   vdd    0      {vdd}
vrp   vrp_s  0      1.4
rrp   vrp_s  vrefp  20
vrn   vrn_s  0      0.4
rrn   vrn_s  vrefn  20
vcm   vcm_s  0      0.9
rcm   vcm_s  vcm    20
vip   vip_s  0      0.9
rip   vip_s  vinp   200
vin   vin_s  0      0.9
rin   vin_s  vinn   200
vck   ck_s   0      pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rck   ck_s   clk    50
ven   en     0      {vdd}
vrst  rst_s  0      pwl(0 {vdd} {25*tclk} {vdd} {25*tclk+1n} 0)
rrst  rst_s  rst    50
vrst2 rst2   0      {vdd}

* decision toggles every clock, 30 ns into ph1 while the DAC is off
vd    d_s    0      pulse(0 {vdd} 30n 1n 1n {tclk-1n} {2*tclk})
rd    d_s    d      50
vdb   db_s   0      pulse({vdd} 0 30n 1n 1n {tclk-1n} {2*tclk})
rdb   db_s   db     50

* X2 changes in ph2, while the Cg bottom plates are off X2
.param tplus  = {(first-1)*tclk + 0.75*tclk}
.param tminus = {(first+window-1)*tclk + 0.75*tclk}
vx2p  x2p_s  0      pwl(0 0.9 {tplus} 0.9 {tplus+10n} {0.9+x2diff/2} {tminus} {0.9+x2diff/2} {tminus+10n} {0.9-x2diff/2})
rx2p  x2p_s  x2p    200
vx2n  x2n_s  0      pwl(0 0.9 {tplus} 0.9 {tplus+10n} {0.9-x2diff/2} {tminus} {0.9-x2diff/2} {tminus+10n} {0.9+x2diff/2})
rx2n  x2n_s  x2n    200

* -----------------------------------------------------------------------------
* First integrator with its drivers and loads
* -----------------------------------------------------------------------------
xclk  clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vdd 0 clock_gen
xbias en ib1 ib2 vcmi vdd 0 bias_gen
xswp  vinp bpp ph1d ph1db vdd 0 boot_switch
xswn  vinn bpn ph1d ph1db vdd 0 boot_switch
xint1 bpp bpn x1p x1n x2p x2n vcmi vcm vrefp vrefn d db ib1
+     ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst vdd 0 integrator1
xint2 x1p x1n x2lp x2ln vcmi vcm ib2
+     ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst2 vdd 0 integrator2
xadd  vinp vinn x1p x1n x2lp x2ln sump sumn vcm ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 adder

.options method=gear reltol=1e-3
.tran 1n {(first+2*window+0.6)*tclk} 0 2n
.save v(x1p) v(x1n) v(x2p) v(x2n) v(ph1)

.csparam half   = {vdd/2}
.csparam nfirst = {first}
.csparam nwin   = {window}

.control
run
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)

* X1 at the end of ph1 of the clocks first, first + 32 and first + 64
let k0 = nfirst + 1
let k1 = nfirst + nwin + 1
let k2 = nfirst + 2*nwin + 1
meas tran ta when v(ph1)=half fall=$&k0
meas tran tb when v(ph1)=half fall=$&k1
meas tran tc when v(ph1)=half fall=$&k2
let sa = ta - 1n
let sb = tb - 1n
let sc = tc - 1n
meas tran x1a find x1 at=$&sa
meas tran x1b find x1 at=$&sb
meas tran x1c find x1 at=$&sc

* X2 as the Cg bottom plates saw it, mid-window
let mplus = (ta + tb)/2
let mminus = (tb + tc)/2
meas tran x2plus find x2 at=$&mplus
meas tran x2minus find x2 at=$&mminus

let drift_plus = x1b - x1a
let drift_minus = x1c - x1b
let g = -(drift_plus - drift_minus)/(nwin*(x2plus - x2minus))
let drift_plus_mv = 1e3*drift_plus
let drift_minus_mv = 1e3*drift_minus
echo "x1_drift_plus_mv = $&drift_plus_mv"
echo "x1_drift_minus_mv = $&drift_minus_mv"
echo "resonator_g = $&g"
rusage time
.endc

.end
