int1_step: drawn first integrator, slew on the largest DAC step

* =============================================================================
* int1_step.sp        slew of the extracted integrator1, ports only
* =============================================================================

* The stimulus of ota1_slew, read at the ports alone, because the cell is
* extracted flat and its inner nets carry other names. Each output's slew is
* taken from 20 % to 80 % of the transfer from its kick extremum to the end
* of ph2, and the worse of both outputs and both steps is printed only when
* both steps land within 1 % of a1 (U - V).

.include $ROOT/benches/int1_drive.inc

.options method=gear reltol=1e-4
.tran 0.1n {44.2*tclk} 0 0.5n

.csparam period = {tclk}
.csparam half   = {vdd/2}
.csparam ubig   = {ub}

.control
save v(x1p) v(x1n) v(ph1) v(ph2) v(ph2d)
run
let x1    = v(x1p) - v(x1n)
let a1    = 4/28
let step  = -(ubig + 1)
let error = 0
let slew  = 1e6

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

  foreach side p n
    meas tran s0 find v(x1$side) at=$&tsample
    meas tran sf find v(x1$side) at=$&tend
    meas tran shi max v(x1$side) from=$&tkick to=$&tend
    meas tran slo min v(x1$side) from=$&tkick to=$&tend
    if sf < s0
      let sx = shi
      let level = sx - 1e-4
      meas tran tx when v(x1$side)=$&level rise=1 from=$&tkick
      let s20 = sx + 0.2*(sf - sx)
      let s80 = sx + 0.8*(sf - sx)
      meas tran t20 when v(x1$side)=$&s20 fall=1 from=$&tx
      meas tran t80 when v(x1$side)=$&s80 fall=1 from=$&tx
    else
      let sx = slo
      let level = sx + 1e-4
      meas tran tx when v(x1$side)=$&level fall=1 from=$&tkick
      let s20 = sx + 0.2*(sf - sx)
      let s80 = sx + 0.8*(sf - sx)
      meas tran t20 when v(x1$side)=$&s20 rise=1 from=$&tx
      meas tran t80 when v(x1$side)=$&s80 rise=1 from=$&tx
    end
    let rate = 0.6*abs(sf - sx)/(t80 - t20)/1e6
    if rate < slew
      let slew = rate
    end
  end
end

echo "x1_step_error_pct = $&error"
if error < 1
  echo "slew_v_per_us = $&slew"
end
rusage time
.endc

.end
