int1_step: drawn first integrator, slew on the largest DAC step

* =============================================================================
* int1_step.sp        slew of the extracted integrator1
* =============================================================================

* The stimulus and the slew of ota1_slew, read at the ports and at the input
* pair alone, because the cell is extracted flat and its inner nets carry
* other names. The slew is the rate of X1, halved, over the interval in which
* the off side of the pair carries under 10 % of the tail, the worse of both
* steps, and is printed only when both steps land within 1 % of a1 (U - V).
* post/pair_bench.py finds the pair and the reference diode in the netlist.

.include $ROOT/benches/int1_drive.inc
.include pair.inc

.param ib1_scale = 1

.options method=gear reltol=1e-4

.csparam period = {tclk}
.csparam half   = {vdd/2}
.csparam ubig   = {ub}
.csparam scale  = {ib1_scale}
.csparam tstop  = {44.2*tclk}

.control
* OTA1's reference current set by ib1_scale
op
let iref = $reference
let cut  = (1 - scale)*iref
alter icut = $&cut
let iref_ua = 1e6*iref*scale
echo "ib1_ref_ua = $&iref_ua"

save v(x1p) v(x1n) v(ph1) v(ph2) v(ph2d)
tran 0.1n $&tstop 0 0.5n
let x1 = v(x1p) - v(x1n)
let ip = $pair_p
let in = $pair_n
define vmin(a,b) (a+b-abs(a-b))/2
let ioff = vmin(ip, in)

let a1       = 4/28
let step     = -(ubig + 1)
let error    = 0
let slew     = 1e6
let offpct   = 0
let interval = 1e6
let steered  = 2

* clock 42 steps by +1.707, clock 43 by -1.707
foreach clock 42 43
  let tfrom = $clock*period
  let step = -step
  meas tran tsample when v(ph1)=half fall=1 from=$&tfrom
  meas tran tkick when v(ph2d)=half rise=1 from=$&tsample
  meas tran tend when v(ph2)=half fall=1 from=$&tkick
  meas tran x1s find x1 at=$&tsample
  meas tran x1e find x1 at=$&tend
  let deviation = 100*abs((x1e - x1s)/(a1*step) - 1)
  if deviation > error
    let error = deviation
  end

  * steered interval, the off side under 10 % of the tail before the step
  let tquiet = tkick - 2n
  meas tran ipq find ip at=$&tquiet
  meas tran inq find in at=$&tquiet
  let tail  = ipq + inq
  let limit = 0.1*tail
  meas tran offlow min ioff from=$&tkick to=$&tend
  if offlow < limit
    * the last interval, because the kick can steer the pair briefly before it
    meas tran t1 when ioff=$&limit fall=last from=$&tkick to=$&tend
    meas tran t2 when ioff=$&limit rise=1 from=$&t1
    meas tran offhigh max ioff from=$&t1 to=$&t2
    meas tran xa find x1 at=$&t1
    meas tran xb find x1 at=$&t2
    let rate = abs(xb - xa)/2/(t2 - t1)/1e6
    if rate < slew
      let slew = rate
    end
    if 100*offhigh/tail > offpct
      let offpct = 100*offhigh/tail
    end
    if 1e9*(t2 - t1) < interval
      let interval = 1e9*(t2 - t1)
    end
  else
    let steered = steered - 1
    if 100*offlow/tail > offpct
      let offpct = 100*offlow/tail
    end
  end
end

echo "x1_step_error_pct = $&error"
echo "off_side_pct = $&offpct"
if steered = 2
  echo "slew_interval_ns = $&interval"
  if error < 1
    echo "slew_v_per_us = $&slew"
  end
end
rusage time
.endc

.end
