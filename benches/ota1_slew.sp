ota1_slew: integrator1 with the largest integration-phase step

* =============================================================================
* ota1_slew.sp        OTA1 slew rate on the real bottom-plate step
* =============================================================================

* The input is held at U = -0.707 and the decision at V = +1, so the first
* integration after reset moves the Cs1 bottom plates by 0.854 V per side and
* X1 by -0.244 V. Reset is held for 25 clocks, because the CMFB needs about 20
* from a cold start. The slope is taken on each output between 20 % and 80 %
* of its recovery, from its kick extreme to its settled value.

.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

.param fs   = 4.096e6
.param tclk = {1/fs}
.param u    = -0.70711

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
vip   vip_s  0      {0.9+u/2}
rip   vip_s  vinp   200
vin   vin_s  0      {0.9-u/2}
rin   vin_s  vinn   200
vck   ck_s   0      pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rck   ck_s   clk    50
ven   en     0      {vdd}
vrst  rst_s  0      pwl(0 {vdd} {25*tclk} {vdd} {25*tclk+1n} 0)
rrst  rst_s  rst    50
vd    d      0      {vdd}
vdb   db     0      0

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

.options method=gear reltol=1e-4
.tran 0.1n {26.5*tclk} 0 0.5n
.save v(x1p) v(x1n) v(ph2d)

.csparam half = {vdd/2}

.control
run
meas tran tkick when v(ph2d)=half rise=26
let tend = tkick + 100n

* recovery of each output from its kick extreme to its settled value
meas tran pfin find v(x1p) at=$&tend
meas tran pmax max v(x1p) from=$&tkick to=$&tend
meas tran pmin min v(x1p) from=$&tkick to=$&tend
meas tran nfin find v(x1n) at=$&tend
meas tran nmax max v(x1n) from=$&tkick to=$&tend
meas tran nmin min v(x1n) from=$&tkick to=$&tend
* the recovery crosses 20 % and 80 % after the kick, in the direction back
let pext = pmin
let prec = 1
if abs(pmax - pfin) > abs(pmin - pfin)
  let pext = pmax
  let prec = -1
end
let next = nmin
let nrec = 1
if abs(nmax - nfin) > abs(nmin - nfin)
  let next = nmax
  let nrec = -1
end
let p20 = pext + 0.2*(pfin - pext)
let p80 = pext + 0.8*(pfin - pext)
let n20 = next + 0.2*(nfin - next)
let n80 = next + 0.8*(nfin - next)
if prec > 0
  meas tran tp20 when v(x1p)=$&p20 rise=1 from=$&tkick to=$&tend
  meas tran tp80 when v(x1p)=$&p80 rise=1 from=$&tkick to=$&tend
else
  meas tran tp20 when v(x1p)=$&p20 fall=1 from=$&tkick to=$&tend
  meas tran tp80 when v(x1p)=$&p80 fall=1 from=$&tkick to=$&tend
end
if nrec > 0
  meas tran tn20 when v(x1n)=$&n20 rise=1 from=$&tkick to=$&tend
  meas tran tn80 when v(x1n)=$&n80 rise=1 from=$&tkick to=$&tend
else
  meas tran tn20 when v(x1n)=$&n20 fall=1 from=$&tkick to=$&tend
  meas tran tn80 when v(x1n)=$&n80 fall=1 from=$&tkick to=$&tend
end
let slew_p = 0.6*abs(pfin - pext)/(tp80 - tp20)/1e6
let slew_n = 0.6*abs(nfin - next)/(tn80 - tn20)/1e6

* the output with the larger excursion is the one that slews
let slew = slew_n
if abs(pfin - pext) > abs(nfin - next)
  let slew = slew_p
end
let tbefore = tkick - 5n
meas tran pstart find v(x1p) at=$&tbefore
meas tran nstart find v(x1n) at=$&tbefore
let x1_step = (pfin - nfin) - (pstart - nstart)
echo "slew_p_v_per_us = $&slew_p"
echo "slew_n_v_per_us = $&slew_n"
let kick = abs(next - nstart)
if abs(pext - pstart) > kick
  let kick = abs(pext - pstart)
end
echo "x1_step_v = $&x1_step"
echo "kick_v = $&kick"
echo "slew_v_per_us = $&slew"
rusage time
.endc

.end
