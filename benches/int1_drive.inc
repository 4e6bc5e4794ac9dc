* =============================================================================
* int1_drive.inc        first integrator stepping by +-1.707, real drivers
* =============================================================================

.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

.param fs      = 4.096e6
.param tclk    = {1/fs}
.param tu      = {tclk/4}
.param ua      = -0.70711
.param ub      = 0.70711
.param uh      = -0.14645
.param ib1_cut = 0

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
icut  vdd    ib1    {ib1_cut}

* -----------------------------------------------------------------------------
* Input and decision, changed in mid ph1
* -----------------------------------------------------------------------------
* clock 10 half step with V = -1, then V = +1 on odd and V = -1 on even clocks
vip   vip_s  0      pwl(0 {0.9+ub/2} {10*tclk+tu} {0.9+ub/2} {10*tclk+tu+1n} {0.9+uh/2}
+                       {11*tclk+tu} {0.9+uh/2} {11*tclk+tu+1n} {0.9+ua/2}
+                       {12*tclk+tu} {0.9+ua/2} {12*tclk+tu+1n} {0.9+ub/2}
+                       {13*tclk+tu} {0.9+ub/2} {13*tclk+tu+1n} {0.9+ua/2}
+                       {14*tclk+tu} {0.9+ua/2}) r={12*tclk+tu}
rip   vip_s  vinp   200
ein   vin_s  vcm_s  vcm_s  vip_s  1
rin   vin_s  vinn   200
vd    d      0      pwl(0 0 {11*tclk+tu} 0 {11*tclk+tu+1n} {vdd}
+                       {12*tclk+tu} {vdd} {12*tclk+tu+1n} 0
+                       {13*tclk+tu} 0 {13*tclk+tu+1n} {vdd}
+                       {14*tclk+tu} {vdd}) r={12*tclk+tu}
edb   db     0      vdd    d      1

* -----------------------------------------------------------------------------
* First integrator with its drivers and next stage
* -----------------------------------------------------------------------------
xclk  clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vdd 0 clock_gen
xbias en ib1 ib2 vcmi vdd 0 bias_gen
xswp  vinp bpp ph1d ph1db vdd 0 boot_switch
xswn  vinn bpn ph1d ph1db vdd 0 boot_switch
xint1 bpp bpn x1p x1n x2p x2n vcmi vcm vrefp vrefn d db ib1
+     ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst vdd 0 integrator1
xint2 x1p x1n x2p x2n vcmi vcm ib2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst vdd 0 integrator2
xadd  vinp vinn x1p x1n x2p x2n sump sumn vcm ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 adder
xcmp  sump sumn phc rst dcmp dcmpb vdd 0 comparator
