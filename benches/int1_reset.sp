int1_reset: first integrator steps after reset release

* =============================================================================
* int1_reset.sp        first-integrator recovery from reset
* =============================================================================

* Reset is released twice at the start of ph1, as the controller does it: after
* a power-on hold of 10 clocks, and after a 4-clock overload reset that
* follows six equal steps of +1.707, which drive X1 well past its swing. Each
* release is followed by eight steps of +1.707 and -1.707 in turn. X1 is read
* as the charge on Ci1, output less virtual ground on each side, 1 ns before
* ph2 falls, and each step is compared with a1 (U - V). In reset both sides of
* Ci1 are shorted, so the step into the first clock after release starts from
* zero.
*
* The controller holds reset for 64 clocks after power-on. 10 are enough here,
* because OTA1's bias and output common mode settle within 9 clocks at
* ss_cold. A release after 4 clocks, before they have settled, leaves the
* first seven steps up to a third short.

.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

.param fs   = 4.096e6
.param tclk = {1/fs}
.param ua   = 0.70711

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

* reset edges 0.4 ns after the clock edge, like the controller's flip-flop
vrst  rst_s  0      pwl(0 {vdd} {10*tclk+0.4n} {vdd} {10*tclk+0.6n} 0
+                       {24*tclk+0.4n} 0 {24*tclk+0.6n} {vdd}
+                       {28*tclk+0.4n} {vdd} {28*tclk+0.6n} 0)
rrst  rst_s  rst    50

* -----------------------------------------------------------------------------
* Input, changed in mid ph2 for the next clock, and decision, in mid ph1
* -----------------------------------------------------------------------------
* U is +0.707 on even clocks and -0.707 on odd ones, with V the opposite, and
* held at +0.707 from clock 17.75 to 28.75 for the overload and its reset.
vip   vip_s  0      pwl(0 0.9
+     {9.75*tclk}  0.9           {9.75*tclk+1n}  {0.9+ua/2}
+     {10.75*tclk} {0.9+ua/2}    {10.75*tclk+1n} {0.9-ua/2}
+     {11.75*tclk} {0.9-ua/2}    {11.75*tclk+1n} {0.9+ua/2}
+     {12.75*tclk} {0.9+ua/2}    {12.75*tclk+1n} {0.9-ua/2}
+     {13.75*tclk} {0.9-ua/2}    {13.75*tclk+1n} {0.9+ua/2}
+     {14.75*tclk} {0.9+ua/2}    {14.75*tclk+1n} {0.9-ua/2}
+     {15.75*tclk} {0.9-ua/2}    {15.75*tclk+1n} {0.9+ua/2}
+     {16.75*tclk} {0.9+ua/2}    {16.75*tclk+1n} {0.9-ua/2}
+     {17.75*tclk} {0.9-ua/2}    {17.75*tclk+1n} {0.9+ua/2}
+     {28.75*tclk} {0.9+ua/2}    {28.75*tclk+1n} {0.9-ua/2}
+     {29.75*tclk} {0.9-ua/2}    {29.75*tclk+1n} {0.9+ua/2}
+     {30.75*tclk} {0.9+ua/2}    {30.75*tclk+1n} {0.9-ua/2}
+     {31.75*tclk} {0.9-ua/2}    {31.75*tclk+1n} {0.9+ua/2}
+     {32.75*tclk} {0.9+ua/2}    {32.75*tclk+1n} {0.9-ua/2}
+     {33.75*tclk} {0.9-ua/2}    {33.75*tclk+1n} {0.9+ua/2}
+     {34.75*tclk} {0.9+ua/2}    {34.75*tclk+1n} {0.9-ua/2})
rip   vip_s  vinp   200
ein   vin_s  vcm_s  vcm_s  vip_s  1
rin   vin_s  vinn   200
vd    d      0      pwl(0 0
+     {11.25*tclk} 0      {11.25*tclk+1n} {vdd}
+     {12.25*tclk} {vdd}  {12.25*tclk+1n} 0
+     {13.25*tclk} 0      {13.25*tclk+1n} {vdd}
+     {14.25*tclk} {vdd}  {14.25*tclk+1n} 0
+     {15.25*tclk} 0      {15.25*tclk+1n} {vdd}
+     {16.25*tclk} {vdd}  {16.25*tclk+1n} 0
+     {17.25*tclk} 0      {17.25*tclk+1n} {vdd}
+     {18.25*tclk} {vdd}  {18.25*tclk+1n} 0
+     {29.25*tclk} 0      {29.25*tclk+1n} {vdd}
+     {30.25*tclk} {vdd}  {30.25*tclk+1n} 0
+     {31.25*tclk} 0      {31.25*tclk+1n} {vdd}
+     {32.25*tclk} {vdd}  {32.25*tclk+1n} 0
+     {33.25*tclk} 0      {33.25*tclk+1n} {vdd}
+     {34.25*tclk} {vdd}  {34.25*tclk+1n} 0
+     {35.25*tclk} 0      {35.25*tclk+1n} {vdd})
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

.options method=gear reltol=1e-4
.tran 0.1n {36.05*tclk} 0 0.5n

.csparam period = {tclk}
.csparam half   = {vdd/2}
.csparam ubig   = {ua}

.control
save v(x1p) v(x1n) v(ph2) v(xint1.vgp) v(xint1.vgn)
run
let x1    = (v(x1p) - v(xint1.vgn)) - (v(x1n) - v(xint1.vgp))
let ideal = 4/28*(ubig + 1)
let worst = 0

* state 1 ns before each ph2 falls, from the last clock in reset on. ph2 falls
* about 1 ns after the clock edge, so each search starts in mid clock.
foreach first 9 27
  let tfrom = ($first + 0.5)*period
  meas tran tend when v(ph2)=half fall=1 from=$&tfrom
  let tread = tend - 1n
  meas tran before find x1 at=$&tread
  let sign  = 1
  let count = 1
  while count <= 8
    let tfrom = ($first + count + 0.5)*period
    meas tran tend when v(ph2)=half fall=1 from=$&tfrom
    let tread = tend - 1n
    meas tran after find x1 at=$&tread
    let error = 100*((after - before)/(sign*ideal) - 1)
    if $first < 20
      echo "power_on_step_error_pct_$&count = $&error"
    else
      echo "overload_step_error_pct_$&count = $&error"
    end
    if count = 1
      if abs(error) > worst
        let worst = abs(error)
      end
    end
    let before = after
    let sign   = -sign
    let count  = count + 1
  end
end

echo "first_step_error_pct = $&worst"
rusage time
.endc

.end
