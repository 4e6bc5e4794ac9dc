int1_settle: integrator1 step error for six values of U - V

* =============================================================================
* int1_settle.sp        first-integrator step error at the end of each phase
* =============================================================================

* The input and the decision repeat six clocks with U - V of -1.707, +1.707,
* +1.0, -1.0, -0.3 and +0.3, so X1 returns to zero every second clock.
* Integrator2 is held in reset, which keeps X2 at zero, so the resonator adds
* nothing while Cs2 and the adder still load X1. Reset is released after 10
* clocks and the sixth period, clocks 40 to 45, is measured, because the
* virtual grounds need about 30 clocks to settle to vcmi (see ota1_slew).
*
* X1 is read as the voltage across Ci1, out less virtual ground on each side,
* which is the charge that the integrator keeps; it differs from outp - outn by
* the virtual-ground voltage, X1 over the OTA's gain and whatever a switch
* edge puts there for a moment. Three sets of steps are given, each from a
* read 1 ns before the edge named:
*   ph2    end of ph2 less end of the ph1 before it
*   ph1    end of the next ph1 less end of the ph1 before it
*   state  end of ph2 less end of the ph2 before it
* The state step is what the integrator keeps from one clock to the next: the
* charge that Cs1 still holds when ph2 opens is lost, and ph1 moves no charge
* onto Ci1 for good. The ph1 step also carries what ph1 puts on the virtual
* ground and takes off again in the next ph2: in the extracted cell the Cs1
* bottom plates couple to the virtual grounds while they move from V to the
* next input, which reads as up to 0.03 % on the -0.3 step. The model takes
* the state steps; the row int1_settling takes the ph1 steps.
*
* The six steps of each set add to zero, so their mean is the part common to
* every step (charge injection of the switches). That mean is taken off before
* each step is compared with a1 (U - V), and the rest is given as a share of
* the ideal step, negative when a step falls short. Gain and settling errors
* count, a constant offset does not.

.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

.param fs   = 4.096e6
.param tclk = {1/fs}
.param tu   = {tclk/4}
.param u0   = -0.70711
.param u1   = 0.70711
.param u2   = 0
.param u3   = 0
.param u4   = 0.7
.param u5   = -0.7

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
* Input and decision, changed in mid ph1, six-clock period from clock 10
* -----------------------------------------------------------------------------
* V is +1, -1, -1, +1, +1, -1
vip   vip_s  0      pwl(0 {0.9+u5/2} {10*tclk+tu} {0.9+u5/2} {10*tclk+tu+1n} {0.9+u0/2}
+                       {11*tclk+tu} {0.9+u0/2} {11*tclk+tu+1n} {0.9+u1/2}
+                       {12*tclk+tu} {0.9+u1/2} {12*tclk+tu+1n} {0.9+u2/2}
+                       {13*tclk+tu} {0.9+u2/2} {13*tclk+tu+1n} {0.9+u3/2}
+                       {14*tclk+tu} {0.9+u3/2} {14*tclk+tu+1n} {0.9+u4/2}
+                       {15*tclk+tu} {0.9+u4/2} {15*tclk+tu+1n} {0.9+u5/2}
+                       {16*tclk+tu} {0.9+u5/2}) r={10*tclk+tu}
rip   vip_s  vinp   200
ein   vin_s  vcm_s  vcm_s  vip_s  1
rin   vin_s  vinn   200
vd    d      0      pwl(0 0 {10*tclk+tu} 0 {10*tclk+tu+1n} {vdd}
+                       {11*tclk+tu} {vdd} {11*tclk+tu+1n} 0
+                       {13*tclk+tu} 0 {13*tclk+tu+1n} {vdd}
+                       {15*tclk+tu} {vdd} {15*tclk+tu+1n} 0
+                       {16*tclk+tu} 0) r={10*tclk+tu}
edb   db     0      vdd    d      1

* -----------------------------------------------------------------------------
* First integrator with its drivers and next stage, integrator2 in reset
* -----------------------------------------------------------------------------
xclk  clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vdd 0 clock_gen
xbias en ib1 ib2 vcmi vdd 0 bias_gen
xswp  vinp bpp ph1d ph1db vdd 0 boot_switch
xswn  vinn bpn ph1d ph1db vdd 0 boot_switch
xint1 bpp bpn x1p x1n x2p x2n vcmi vcm vrefp vrefn d db ib1
+     ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst vdd 0 integrator1
xint2 x1p x1n x2p x2n vcmi vcm ib2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd vdd 0 integrator2
xadd  vinp vinn x1p x1n x2p x2n sump sumn vcm ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 adder
xcmp  sump sumn phc rst dcmp dcmpb vdd 0 comparator

.options method=gear reltol=1e-4
.tran 0.1n {46.6*tclk} 0 0.5n

.csparam period = {tclk}
.csparam half   = {vdd/2}
* X1 is read 1 ns before each phase's falling edge passes half the supply.
* Each edge takes about 40 ps, and in it the switches of the next stage kick
* outp - outn by 80 to 215 uV for a moment that leaves the charge on Ci1 as it
* was; a read at the crossing itself caught that kick and gave step errors
* that moved with the time points.
.csparam lead   = 1e-9

.control
save v(x1p) v(x1n) v(xint1.vgp) v(xint1.vgn) v(ph1) v(ph2)
run
let x1 = v(x1p) - v(x1n) + v(xint1.vgp) - v(xint1.vgn)
let a1 = 4/28

* U - V of each step, in the order of the pattern
let step_minus_1p707 = -1.70711
let step_plus_1p707  = 1.70711
let step_plus_1p0    = 1
let step_minus_1p0   = -1
let step_minus_0p3   = -0.3
let step_plus_0p3    = 0.3

* steps at the end of ph2, at the end of the next ph1, and from ph2 to ph2
let clock = 39
foreach label minus_1p707 plus_1p707 plus_1p0 minus_1p0 minus_0p3 plus_0p3
  let clock = clock + 1
  let tfrom = clock*period
  let tnext = tfrom + period
  meas tran tsample when v(ph1)=half fall=1 from=$&tfrom
  meas tran tend when v(ph2)=half fall=1 from=$&tsample
  meas tran tnextsample when v(ph1)=half fall=1 from=$&tnext
  let tprev = tsample - period
  meas tran tprevend when v(ph2)=half fall=1 from=$&tprev
  let tread_s = tsample - lead
  let tread_e = tend - lead
  let tread_n = tnextsample - lead
  let tread_p = tprevend - lead
  meas tran xs find x1 at=$&tread_s
  meas tran xe find x1 at=$&tread_e
  meas tran xn find x1 at=$&tread_n
  meas tran xp find x1 at=$&tread_p
  let ph2_{$label} = xe - xs
  let ph1_{$label} = xn - xs
  let state_{$label} = xe - xp
end

* part common to every step
let offset2 = (ph2_minus_1p707 + ph2_plus_1p707 + ph2_plus_1p0 + ph2_minus_1p0 + ph2_minus_0p3 + ph2_plus_0p3)/6
let offset1 = (ph1_minus_1p707 + ph1_plus_1p707 + ph1_plus_1p0 + ph1_minus_1p0 + ph1_minus_0p3 + ph1_plus_0p3)/6
let offset3 = (state_minus_1p707 + state_plus_1p707 + state_plus_1p0 + state_minus_1p0 + state_minus_0p3 + state_plus_0p3)/6

foreach label minus_1p707 plus_1p707 plus_1p0 minus_1p0 minus_0p3 plus_0p3
  let error2 = 100*((ph2_{$label} - offset2)/(a1*step_{$label}) - 1)
  let error1 = 100*((ph1_{$label} - offset1)/(a1*step_{$label}) - 1)
  let error3 = 100*((state_{$label} - offset3)/(a1*step_{$label}) - 1)
  let error1_{$label} = error1
  echo "ph2_error_{$label}_pct = $&error2"
  echo "ph1_error_{$label}_pct = $&error1"
  echo "state_error_{$label}_pct = $&error3"
end

let offset2uv = 1e6*offset2
let offset1uv = 1e6*offset1
let offset3uv = 1e6*offset3
let settle = abs(error1_plus_1p707)
if abs(error1_minus_1p707) > settle
  let settle = abs(error1_minus_1p707)
end
echo "ph2_offset_uv = $&offset2uv"
echo "ph1_offset_uv = $&offset1uv"
echo "state_offset_uv = $&offset3uv"
echo "settle_error_pct = $&settle"
rusage time
.endc

.end
