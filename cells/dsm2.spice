* =============================================================================
* dsm2.spice        second-order feedforward modulator, top level
* =============================================================================

.subckt dsm2 vinp vinn vrefp vrefn vcm clk en rst dout vdd vss

* -----------------------------------------------------------------------------
* Clocks and bias
* -----------------------------------------------------------------------------
xclk  clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vdd vss clock_gen
xbias en ib1 ib2 vcmi vdd vss bias_gen

* -----------------------------------------------------------------------------
* Input sampling and loop filter
* -----------------------------------------------------------------------------
xswp  vinp bpp ph1d ph1db vdd vss boot_switch
xswn  vinn bpn ph1d ph1db vdd vss boot_switch
xint1 bpp bpn x1p x1n x2p x2n vcmi vcm vrefp vrefn dout db ib1
+     ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst vdd vss integrator1
xint2 x1p x1n x2p x2n vcmi vcm ib2
+     ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst vdd vss integrator2

* -----------------------------------------------------------------------------
* Adder and quantizer
* -----------------------------------------------------------------------------
xadd  vinp vinn x1p x1n x2p x2n sump sumn vcm ph1d ph1db ph2 ph2b ph2d ph2db vdd vss adder
xcmp  sump sumn phc rst dout db vdd vss comparator

.ends dsm2
