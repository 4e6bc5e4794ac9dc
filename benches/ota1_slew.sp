ota1_slew: integrator1 slew, DAC kick and virtual grounds on the largest step

* =============================================================================
* ota1_slew.sp        OTA1 slew and DAC kick on the largest integration step
* =============================================================================

* Reset is released after 10 clocks, once the CMFB has brought the outputs to
* vcm. Reset does not set the common mode of the virtual grounds, which then
* sit near 0.8 V, and Cs1 only pulls them to vcmi by an eighth a clock. The
* integrator therefore runs 32 clocks of the largest steps before the last two
* are measured: a half step that centres X1, then U = +0.707 with V = -1 and
* U = -0.707 with V = +1 in turn, so X1 swings between +0.122 and -0.122 V.
*
* The DAC step kicks both virtual grounds and steers the whole tail current
* into one side of the input pair for some nanoseconds. The slew is the rate
* of X1 over the interval in which the other side carries under 10 % of the
* tail, halved to give the rate of one output, and the worse of the two steps
* is printed. The rate across Cc is taken over the same interval. No slew is
* printed without such an interval, or when a step lands more than 1 % away
* from a1 (U - V). The output rate of each side alone is not used, because the
* kick moves the outputs' common mode by more than their difference.
*
* The pair's devices and OTA1's reference diode are found in the simulated
* netlist by post/pair_bench.py, which writes their currents into pair.inc.
* ib1_scale sets OTA1's reference current as a share of its value at the
* operating point: the bench feeds the rest into ib1 in place of the diode.

.include $ROOT/benches/int1_drive.inc
.include pair.inc

.param ib1_scale = 1

.options method=gear reltol=1e-4

.csparam period    = {tclk}
.csparam half      = {vdd/2}
.csparam ubig      = {ub}
.csparam scale     = {ib1_scale}
.csparam tstop     = {44.2*tclk}

.control
* OTA1's reference current set by ib1_scale
op
let iref = $reference
let cut  = (1 - scale)*iref
alter icut = $&cut
let iref_ua = 1e6*iref*scale
echo "ib1_ref_ua = $&iref_ua"

* inner nets of the first integrator, named here and nowhere else
save v(x1p) v(x1n) v(ph1) v(ph1d) v(ph2) v(ph2d)
save v(xint1.vgp) v(xint1.vgn) v(xint1.xsc.tpp) v(xint1.xsc.tpn)
save v(xint1.xota.millerp) v(xint1.xota.millern)
save v(xint1.xsc.rpb) v(xint1.xsc.rnb) v(xint1.xsc.ln) v(xint1.xsc.lp)
tran 0.1n $&tstop 0 0.5n
let vgp    = v(xint1.vgp)
let vgn    = v(xint1.vgn)
let tpp    = v(xint1.xsc.tpp)
let tpn    = v(xint1.xsc.tpn)
let cc     = (v(xint1.xota.millerp) - v(x1p)) - (v(xint1.xota.millern) - v(x1n))
let sw3p   = v(xint1.xsc.rpb)
let sw3n   = v(xint1.xsc.rnb)
let sw4n   = v(xint1.xsc.ln)
let sw4p   = v(xint1.xsc.lp)
let ip     = $pair_p
let in     = $pair_n
let x1     = v(x1p) - v(x1n)

define vmax(a,b) (a+b+abs(a-b))/2
define vmin(a,b) (a+b-abs(a-b))/2
let ioff = vmin(ip, in)

let a1        = 4/28
let step      = -(ubig + 1)
let error     = 0
let kick      = 0
let slew      = 1e6
let ccslew    = 1e6
let offpct    = 0
let interval  = 1e6
let steered   = 2
let tailmin   = 1
let vgmin     = 10
let outmin    = 10
let offmargin = 1e3

* clock 42 steps by +1.707, clock 43 by -1.707
foreach clock 42 43
  let tfrom = $clock*period
  let step = -step
  meas tran tsample when v(ph1)=half fall=1 from=$&tfrom
  meas tran tkick when v(ph2d)=half rise=1 from=$&tsample
  meas tran tend when v(ph2)=half fall=1 from=$&tkick

  * step against a1 (U - V)
  meas tran x1s find x1 at=$&tsample
  meas tran x1e find x1 at=$&tend
  let deviation = 100*abs((x1e - x1s)/(a1*step) - 1)
  if deviation > error
    let error = deviation
  end

  * virtual grounds and Cs1 top plates
  foreach net vgp vgn tpp tpn
    meas tran low min $net from=$&tfrom to=$&tend
    if low < vgmin
      let vgmin = low
    end
  end

  * kick, the outputs' largest move away from their final values
  foreach side p n
    meas tran s0 find v(x1$side) at=$&tsample
    meas tran sf find v(x1$side) at=$&tend
    meas tran shi max v(x1$side) from=$&tkick to=$&tend
    meas tran slo min v(x1$side) from=$&tkick to=$&tend
    if sf < s0
      let away = shi - s0
    else
      let away = s0 - slo
    end
    if away > kick
      let kick = away
    end
    if slo < outmin
      let outmin = slo
    end
  end

  * steered interval, the off side under 10 % of the tail before the step
  let tquiet = tkick - 2n
  meas tran ipq find ip at=$&tquiet
  meas tran inq find in at=$&tquiet
  let tail  = ipq + inq
  let limit = 0.1*tail
  if tail < tailmin
    let tailmin = tail
  end
  meas tran offlow min ioff from=$&tkick to=$&tend
  if offlow < limit
    * the last interval, because the kick can steer the pair briefly before it
    meas tran t1 when ioff=$&limit fall=last from=$&tkick to=$&tend
    meas tran t2 when ioff=$&limit rise=1 from=$&t1
    meas tran offhigh max ioff from=$&t1 to=$&t2
    meas tran xa find x1 at=$&t1
    meas tran xb find x1 at=$&t2
    meas tran ca find cc at=$&t1
    meas tran cb find cc at=$&t2
    let rate   = abs(xb - xa)/2/(t2 - t1)/1e6
    let ccrate = abs(cb - ca)/2/(t2 - t1)/1e6
    if rate < slew
      let slew = rate
    end
    if ccrate < ccslew
      let ccslew = ccrate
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

  * DAC switches off before ph1d
  meas tran tfall when v(ph2d)=half fall=1 from=$&tkick
  meas tran tph1d when v(ph1d)=half rise=1 from=$&tfall
  if step < 0
    meas tran toffp when sw3p=1.4 rise=1 from=$&tfall
    meas tran toffn when sw4n=0.4 fall=1 from=$&tfall
  else
    meas tran toffp when sw3n=1.4 rise=1 from=$&tfall
    meas tran toffn when sw4p=0.4 fall=1 from=$&tfall
  end
  let off = 1e9*(tph1d - vmax(toffp, toffn))
  if off < offmargin
    let offmargin = off
  end
end

let tail_ua = 1e6*tailmin
echo "tail_ua = $&tail_ua"
echo "x1_step_error_pct = $&error"
echo "kick_v = $&kick"
echo "vg_min_v = $&vgmin"
echo "out_min_v = $&outmin"
echo "dac_off_margin_ns = $&offmargin"
echo "off_side_pct = $&offpct"
if steered = 2
  echo "slew_interval_ns = $&interval"
  echo "cc_slew_v_per_us = $&ccslew"
  if error < 1
    echo "slew_v_per_us = $&slew"
  end
end
rusage time
.endc

.end
