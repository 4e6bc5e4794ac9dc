ota1_loop: OTA1 loop gain in the integration phase under its integrator load

* =============================================================================
* ota1_loop.sp        OTA1 differential and common-mode loop gain
* =============================================================================

* The differential loop is broken at the OTA outputs by a series voltage
* source and a shunt current source on each side, and the loop gain is
* combined from both injections (Middlebrook), which keeps the loading at the
* break. The CMFB loop has no wire to break, because its sense capacitors sit
* inside the cell. It is opened at cmctrl instead: one run forces cmctrl and
* gives the gain to the output common mode, another drives the output common
* mode and gives the sense divider, and their product is the loop gain. The
* CMFB is taken in its ph2 state, with sense and refresh capacitors both on
* cmctrl.

* In the held ph2 state cmctrl, gatep, gaten and the virtual grounds have no
* DC path. Each gets its switched-capacitor steady state through a 1 TH
* inductor, which is open at every analysis frequency.

* Below the clock rate the clocked circuit does define two of them. The Cs
* top plates return to vcmi every clock, which ties the virtual grounds'
* common mode to vcmi through 1/(fs Cs1) (244k a side), and the Cr refresh
* holds cmctrl, here through 1 GOhm. Without the first, the input pair's
* positive common-mode loop through Ci dominates at low frequency and the
* sign check at 10 Hz reads the wrong loop.

* -----------------------------------------------------------------------------
* Supply, references and phases
* -----------------------------------------------------------------------------
vdd   vdd    0      {vdd}
vcm   vcm_s  0      0.9
rcm   vcm_s  vcm    20
vrp   vrp_s  0      1.4
rrp   vrp_s  vrefp  20
vrn   vrn_s  0      0.4
rrn   vrn_s  vrefn  20
ven   en     0      {vdd}
vp1   p1_s   0      0
rp1   p1_s   ph1    50
vp1b  p1b_s  0      {vdd}
rp1b  p1b_s  ph1b   50
vp2   p2_s   0      {vdd}
rp2   p2_s   ph2    50
vp2b  p2b_s  0      0
rp2b  p2b_s  ph2b   50
vhi   hi     0      {vdd}
vlo   lo     0      0

* -----------------------------------------------------------------------------
* Bias, OTA1 and the break at its outputs
* -----------------------------------------------------------------------------
xbias  en ib1 ib2 vcmi vdd 0 bias_gen
xref2  ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ OTA2 reference diode
xota   vgp vgn xop xon vcm ib1 ph1 ph1b ph2 ph2b vdd 0 ota
vzp    outp   xop    dc 0 ac 0
vzn    outn   xon    dc 0 ac 0
izp    0      outp   dc 0 ac 0
izn    0      outn   dc 0 ac 0

* -----------------------------------------------------------------------------
* integ1_sc in ph2 after ph2d, decision high, X2 at zero
* -----------------------------------------------------------------------------
xsc    bpp bpn vgp vgn outp outn vcm vcm vcmi vrefp vrefn hi lo
+      lo lo hi hi hi lo lo vdd 0 integ1_sc

* -----------------------------------------------------------------------------
* Next stage in ph2: integ2_sc with its bottom plates shorted, adder in reset
* -----------------------------------------------------------------------------
xsc2   outp outn vcmi vcmi vcm vcm vcmi lo lo hi hi hi lo lo vdd 0 integ2_sc
xadd   vcm vcm outp outn vcm vcm sump sumn vcm lo hi hi lo hi lo vdd 0 adder

* -----------------------------------------------------------------------------
* DC servos
* -----------------------------------------------------------------------------
* CMFB steady state, cmctrl - out_cm = cmref - vcm, clamped so that the
* operating point can't settle with the servo beyond a rail
bcm    scm    0      v = max(0.2, min(1.2, 0.5*(v(outp) + v(outn)) - v(vcm) + v(xota.cmref)))
rcmr   scm    xota.cmctrl  1g
* class-AB gates, refreshed to ibias in every ph1
lgp    ib1    xota.gatep   1e12
lgn    ib1    xota.gaten   1e12
* virtual grounds at vcmi, differential output held near zero. The level
* comes from a second bias_gen and not from vcmi itself, because integ1_sc's
* reset switches join the virtual grounds to vcmi, and with the servo they
* would admit an operating point with both below ground.
xbref  en ibr1 ibr2 vcmir vdd 0 bias_gen
xrr1   ibr1 ibr1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrr2   ibr2 ibr2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
bvp    svp    0      v = v(vcmir) - 0.5*(v(outp) - v(outn))
bvn    svn    0      v = v(vcmir) + 0.5*(v(outp) - v(outn))
lvp    svp    vgp    1e12
lvn    svn    vgn    1e12
* virtual-ground common mode at vcmi, slow and common mode only
bgcp   gcp    0      v = v(vcmir) + 0.5*(v(vgp) - v(vgn))
bgcn   gcn    0      v = v(vcmir) - 0.5*(v(vgp) - v(vgn))
rgcp   vgp    gcp    244k
rgcn   vgn    gcn    244k
* cmctrl forcing for the common-mode run, 1e-21 F until then
cfc    xota.cmctrl  fc  1e-21
vfc    fc     0      dc 0 ac 0

.nodeset v(outp)=0.9 v(outn)=0.9 v(xota.stage1p)=0.6 v(xota.stage1n)=0.6
+ v(xota.cmctrl)=0.75 v(xota.nbias)=0.7 v(xota.tail)=1.0 v(vcmi)=0.5
+ v(vgp)=0.5 v(vgn)=0.5 v(xbias.vn)=0.6 v(xbias.vp)=1.0 v(ib1)=0.6 v(ib2)=0.6

.control
op

* differential, voltage then current injection
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
alter @vzn[acphase] = 180
ac dec 20 10 1g
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
alter @izn[acphase] = 180
ac dec 20 10 1g

* common mode, output drive then cmctrl forced
alter @izn[acphase] = 0
ac dec 20 10 1g
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter cfc = 1
alter @vfc[acmag] = 1
ac dec 20 10 1g

* loop gains
let tv = -(ac1.v(xop) - ac1.v(xon))/(ac1.v(outp) - ac1.v(outn))
let isd = -(ac2.i(vzp) - ac2.i(vzn))
let ti = -isd/(isd + 1)
let tdm = (tv*ti - 1)/(tv + ti + 2)
let adm = (ac1.v(xop) - ac1.v(xon))/(ac1.v(vgp) - ac1.v(vgn))
let sense = ac3.v(xota.cmctrl)/(0.5*(ac3.v(outp) + ac3.v(outn)))
let tcm = -sense*0.5*(v(xop) + v(xon))/v(xota.cmctrl)
let dm_db = db(tdm)
let dm_deg = 180/pi*cph(tdm)
let cm_db = db(tcm)
let cm_deg = 180/pi*cph(tcm)
let ota_db = db(adm)

* figures
meas ac dm_unity when dm_db=0 fall=1
meas ac dm_phase find dm_deg at=dm_unity
meas ac cm_unity when cm_db=0 fall=1
meas ac cm_phase find cm_deg at=cm_unity
meas ac ota_low find ota_db at=10
meas ac dm_low_deg find dm_deg at=10
meas ac cm_low_deg find cm_deg at=10
let pm = 180 + dm_phase
let pm = pm - 360*floor((pm + 180)/360)
let pmcm = 180 + cm_phase
let pmcm = pmcm - 360*floor((pmcm + 180)/360)
let fu = dm_unity/1e6
let fucm = cm_unity/1e6

* A loop closed with the wrong sign reads near 180 deg at 10 Hz and gives no figure.
let dm_low_wrapped = dm_low_deg - 360*floor((dm_low_deg + 180)/360)
let cm_low_wrapped = cm_low_deg - 360*floor((cm_low_deg + 180)/360)
echo "dm_phase_10hz_deg = $&dm_low_wrapped"
echo "cm_phase_10hz_deg = $&cm_low_wrapped"
if abs(dm_low_wrapped) < 10
  echo "dc_gain_db = $&ota_low"
  echo "phase_margin_deg = $&pm"
  echo "loop_unity_mhz = $&fu"
else
  echo "differential loop not negative at 10 Hz, run void"
end
if abs(cm_low_wrapped) < 10
  echo "cm_phase_margin_deg = $&pmcm"
  echo "cm_loop_unity_mhz = $&fucm"
else
  echo "common-mode loop not negative at 10 Hz, run void"
end

* loop gain for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata ota1_loop.txt dm_db dm_deg cm_db cm_deg
rusage time
.endc

.end
