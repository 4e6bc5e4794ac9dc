ota1_slew: integrator1 slew, DAC kick and headroom on the largest step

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
* Each output is kicked away from its final value when the DAC switches close.
* Its slew is taken from 20 % to 80 % of the transfer from that extremum to
* the value at the end of ph2, searched from the extremum on, because the
* first switch to close can push the other output across those levels early.
* The voltage across Cc is taken the same way. The slew is printed only when
* both steps land within 1 % of a1 (U - V).
*
* The output NMOS must keep its drain above Vgs - Vt, or above 0.1 V (about
* four thermal voltages) when it is nearly off, and the output PMOS its drain
* below Vg + |Vt|. Vt is read from the diode replicas below at 0.1 uA a square,
* about 50 mV under the model's threshold, so the floor errs high.
*
* Nets inside integrator1 are named only at the top of the .control block, so
* the same stimulus can drive the extracted cell. ib1_cut is fed into ib1 in
* place of OTA1's reference diode (1.5e-6 halves the OTA's currents).

.include $ROOT/benches/int1_drive.inc

* -----------------------------------------------------------------------------
* Threshold replicas of OTA1's output devices
* -----------------------------------------------------------------------------
irn   vdd    vtn    {0.1u*9/0.7}
xrn   vtn    vtn    0      0    sky130_fd_pr__nfet_01v8_lvt w=9  l=0.7 ad=2.61 as=2.61 pd=18.58 ps=18.58
irp   vtp    0      {0.1u*10/0.5}
xrp   vtp    vtp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58

.options method=gear reltol=1e-4
.tran 0.1n {44.2*tclk} 0 0.5n

.csparam period = {tclk}
.csparam half   = {vdd/2}
.csparam supply = {vdd}
.csparam ubig   = {ub}

.control
* inner nets of the first integrator, named here and nowhere else
save v(x1p) v(x1n) v(ph1) v(ph1d) v(ph2) v(ph2d) v(vtn) v(vtp)
save v(xint1.vgp) v(xint1.vgn) v(xint1.xsc.tpp) v(xint1.xsc.tpn)
save v(xint1.xota.millerp) v(xint1.xota.millern)
save v(xint1.xota.stage1p) v(xint1.xota.stage1n) v(xint1.xota.gatep) v(xint1.xota.gaten)
save v(xint1.xsc.rpb) v(xint1.xsc.rnb) v(xint1.xsc.ln) v(xint1.xsc.lp)
run
let vgp    = v(xint1.vgp)
let vgn    = v(xint1.vgn)
let tpp    = v(xint1.xsc.tpp)
let tpn    = v(xint1.xsc.tpn)
let ccp    = v(xint1.xota.millerp) - v(x1p)
let ccn    = v(xint1.xota.millern) - v(x1n)
let ngatep = v(xint1.xota.stage1p)
let ngaten = v(xint1.xota.stage1n)
let pgatep = v(xint1.xota.gatep)
let pgaten = v(xint1.xota.gaten)
let sw3p   = v(xint1.xsc.rpb)
let sw3n   = v(xint1.xsc.rnb)
let sw4n   = v(xint1.xsc.ln)
let sw4p   = v(xint1.xsc.lp)

* saturation floor and ceiling of the output devices
define vmax(a,b) (a+b+abs(a-b))/2
define vmin(a,b) (a+b-abs(a-b))/2
let floorp  = vmax(ngatep - v(vtn), 0.1)
let floorn  = vmax(ngaten - v(vtn), 0.1)
let ceilp   = vmin(pgatep + supply - v(vtp), supply - 0.1)
let ceiln   = vmin(pgaten + supply - v(vtp), supply - 0.1)
let marginp = vmin(v(x1p) - floorp, ceilp - v(x1p))
let marginn = vmin(v(x1n) - floorn, ceiln - v(x1n))
let x1      = v(x1p) - v(x1n)

let a1        = 4/28
let step      = -(ubig + 1)
let error     = 0
let kick      = 0
let slew      = 1e6
let ccslew    = 1e6
let vgmin     = 10
let outmin    = 10
let margin    = 10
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

  * outputs, then the voltage across Cc, from the extremum to the end of ph2
  let index = 0
  foreach signal v(x1p) v(x1n) ccp ccn
    meas tran s0 find $signal at=$&tsample
    meas tran sk find $signal at=$&tkick
    meas tran sf find $signal at=$&tend
    meas tran shi max $signal from=$&tkick to=$&tend
    meas tran slo min $signal from=$&tkick to=$&tend
    let tx = tkick
    if sf < s0
      let sx  = shi
      let s20 = sx + 0.2*(sf - sx)
      let s80 = sx + 0.8*(sf - sx)
      if sx - sk > 2e-4
        let level = sx - 1e-4
        meas tran tx when $signal=$&level rise=1 from=$&tkick
      end
      meas tran t20 when $signal=$&s20 fall=1 from=$&tx
      meas tran t80 when $signal=$&s80 fall=1 from=$&tx
    else
      let sx  = slo
      let s20 = sx + 0.2*(sf - sx)
      let s80 = sx + 0.8*(sf - sx)
      if sk - sx > 2e-4
        let level = sx + 1e-4
        meas tran tx when $signal=$&level fall=1 from=$&tkick
      end
      meas tran t20 when $signal=$&s20 rise=1 from=$&tx
      meas tran t80 when $signal=$&s80 rise=1 from=$&tx
    end
    let rate = 0.6*abs(sf - sx)/(t80 - t20)/1e6
    let index = index + 1
    if index <= 2
      if rate < slew
        let slew = rate
      end
      if abs(sx - s0) > kick
        let kick = abs(sx - s0)
      end
    else
      if rate < ccslew
        let ccslew = rate
      end
    end
  end

  * output devices in saturation
  foreach side p n
    meas tran low min v(x1$side) from=$&tfrom to=$&tend
    if low < outmin
      let outmin = low
      let level  = low + 1e-4
      meas tran outfloor find floor$side when v(x1$side)=$&level fall=1 from=$&tfrom
    end
    meas tran low min margin$side from=$&tfrom to=$&tend
    if low < margin
      let margin = low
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

echo "x1_step_error_pct = $&error"
echo "kick_v = $&kick"
echo "vg_min_v = $&vgmin"
echo "out_min_v = $&outmin"
echo "out_floor_v = $&outfloor"
echo "out_margin_v = $&margin"
echo "dac_off_margin_ns = $&offmargin"
echo "cc_slew_v_per_us = $&ccslew"
if error < 1
  echo "slew_v_per_us = $&slew"
end
rusage time
.endc

.end
