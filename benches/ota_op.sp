ota_op: OTA1 and OTA2 operating point in the integration phase

* =============================================================================
* ota_op.sp        OTA operating point, tail headroom, CM and supply current
* =============================================================================

* Both OTAs sit in their integrators' ph2 connection, biased by bias_gen.
* The operating point takes cmctrl, gatep, gaten and the virtual grounds from
* servos, each through a bench switch that opens 1 ns into the transient.
* The transient then clocks ph1 and ph2 for twelve periods, so the output
* common mode is the one that the switched-capacitor CMFB itself holds,
* charge injection included. It is read at the end of the last ph2.

.param tclk  = 244.140625n
.csparam period = {tclk}
.param gap   = 5n

* -----------------------------------------------------------------------------
* Supply, references and phases
* -----------------------------------------------------------------------------
vdd   vdd    0      {vdd}
vam1  vdd    vdd1   0
vam2  vdd    vdd2   0
vcm   vcm_s  0      0.9
rcm   vcm_s  vcm    20
vrp   vrp_s  0      1.4
rrp   vrp_s  vrefp  20
vrn   vrn_s  0      0.4
rrn   vrn_s  vrefn  20
ven   en     0      {vdd}
vp2   p2_s   0      pulse({vdd} 0 {tclk/2-gap} 1n 1n {tclk/2+gap-1n} {tclk})
rp2   p2_s   ph2    50
vp2b  p2b_s  0      pulse(0 {vdd} {tclk/2-gap} 1n 1n {tclk/2+gap-1n} {tclk})
rp2b  p2b_s  ph2b   50
vp1   p1_s   0      pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-gap-1n} {tclk})
rp1   p1_s   ph1    50
vp1b  p1b_s  0      pulse({vdd} 0 {tclk/2} 1n 1n {tclk/2-gap-1n} {tclk})
rp1b  p1b_s  ph1b   50

* -----------------------------------------------------------------------------
* Bias and the two OTAs
* -----------------------------------------------------------------------------
xbias  en ib1 ib2 vcmi vdd 0 bias_gen
xota1  vg1p vg1n x1p x1n vcm ib1 ph1 ph1b ph2 ph2b vdd1 0 ota
xota2  vg2p vg2n x2p x2n vcm ib2 ph1 ph1b ph2 ph2b vdd2 0 ota

* -----------------------------------------------------------------------------
* Integrator 1: Cs1 on the references, Ci1, Cs2 and the adder's X1 branch
* -----------------------------------------------------------------------------
xcs1p00 t1p    vrefp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1p01 t1p    vrefp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1p02 t1p    vrefp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1p03 t1p    vrefp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1n00 t1n    vrefn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1n01 t1n    vrefn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1n02 t1n    vrefn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1n03 t1n    vrefn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsw1p  t1p ph2 vg1p 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1n  t1n ph2 vg1n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xci1p00 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p01 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p02 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p03 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p04 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p05 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p06 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p07 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p08 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p09 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p10 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p11 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p12 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p13 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p14 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p15 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p16 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p17 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p18 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p19 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p20 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p21 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p22 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p23 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p24 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p25 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p26 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1p27 vg1p   x1n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n00 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n01 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n02 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n03 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n04 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n05 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n06 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n07 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n08 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n09 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n10 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n11 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n12 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n13 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n14 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n15 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n16 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n17 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n18 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n19 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n20 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n21 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n22 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n23 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n24 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n25 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n26 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci1n27 vg1n   x1p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2p   vcmi x1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n   vcmi x1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa1p00 vcm    x1p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1p01 vcm    x1p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1p02 vcm    x1p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1p03 vcm    x1p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1p04 vcm    x1p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1p05 vcm    x1p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1p06 vcm    x1p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1p07 vcm    x1p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1p08 vcm    x1p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1p09 vcm    x1p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1p10 vcm    x1p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1p11 vcm    x1p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1p12 vcm    x1p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1p13 vcm    x1p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1n00 vcm    x1n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1n01 vcm    x1n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1n02 vcm    x1n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1n03 vcm    x1n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1n04 vcm    x1n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1n05 vcm    x1n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1n06 vcm    x1n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1n07 vcm    x1n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1n08 vcm    x1n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1n09 vcm    x1n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1n10 vcm    x1n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1n11 vcm    x1n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1n12 vcm    x1n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa1n13 vcm    x1n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* -----------------------------------------------------------------------------
* Integrator 2: Cs2 held, Ci2 and the adder's X2 branch
* -----------------------------------------------------------------------------
xcs2p  t2p vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2n  t2n vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsw2p  t2p ph2 vg2p 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2n  t2n ph2 vg2n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xci2p00 vg2p   x2n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2p01 vg2p   x2n    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2n00 vg2n   x2p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2n01 vg2n   x2p    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xa2p00 vcm    x2p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2p01 vcm    x2p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2p02 vcm    x2p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2p03 vcm    x2p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2p04 vcm    x2p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2p05 vcm    x2p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2p06 vcm    x2p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2p07 vcm    x2p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2p08 vcm    x2p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2p09 vcm    x2p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2p10 vcm    x2p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2p11 vcm    x2p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2p12 vcm    x2p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2p13 vcm    x2p    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2n00 vcm    x2n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2n01 vcm    x2n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2n02 vcm    x2n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2n03 vcm    x2n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2n04 vcm    x2n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2n05 vcm    x2n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2n06 vcm    x2n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2n07 vcm    x2n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2n08 vcm    x2n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2n09 vcm    x2n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2n10 vcm    x2n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2n11 vcm    x2n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2n12 vcm    x2n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xa2n13 vcm    x2n    sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* -----------------------------------------------------------------------------
* Bottom-plate and wire estimates
* -----------------------------------------------------------------------------
cb1p   x1p   0  753f    $ wire estimate, bottom plates at 10 %
cb1n   x1n   0  753f    $ wire estimate, bottom plates at 10 %
cb2p   x2p   0  78f     $ wire estimate, bottom plates at 10 %
cb2n   x2n   0  78f     $ wire estimate, bottom plates at 10 %
cwx1p  x1p   0  20f     $ wire estimate
cwx1n  x1n   0  20f     $ wire estimate
cwx2p  x2p   0  20f     $ wire estimate
cwx2n  x2n   0  20f     $ wire estimate
cwvg1p vg1p  0  10f     $ wire estimate
cwvg1n vg1n  0  10f     $ wire estimate
cwvg2p vg2p  0  10f     $ wire estimate
cwvg2n vg2n  0  10f     $ wire estimate

* -----------------------------------------------------------------------------
* Tail replica
* -----------------------------------------------------------------------------
* Same device, gate and drain voltage as OTA1's tail, so its vdsat is the
* tail's without reading a device inside the cell, which extraction renumbers.
erep   drep  0  xota1.tail 0 1
xrep   drep  ib1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=64  l=2  nf=32  ad=18.56  as=18.56  pd=128.6  ps=128.6

* -----------------------------------------------------------------------------
* DC servos for the operating point
* -----------------------------------------------------------------------------
.model servo sw vt=0.5 vh=0.1 ron=1 roff=1e16
vhold  hold  0  pwl(0 1 1n 1 1.1n 0)
bcm1  scm1  0  v = max(0.2, min(1.2, 0.5*(v(x1p) + v(x1n)) - v(vcm) + v(xota1.cmref)))
scm1  scm1  xota1.cmctrl  hold 0 servo
sgp1  ib1   xota1.gatep   hold 0 servo
sgn1  ib1   xota1.gaten   hold 0 servo
bvp1  svp1  0  v = v(vcmi) - 0.5*(v(x1p) - v(x1n))
bvn1  svn1  0  v = v(vcmi) + 0.5*(v(x1p) - v(x1n))
svp1  svp1  vg1p  hold 0 servo
svn1  svn1  vg1n  hold 0 servo
bcm2  scm2  0  v = max(0.2, min(1.2, 0.5*(v(x2p) + v(x2n)) - v(vcm) + v(xota2.cmref)))
scm2  scm2  xota2.cmctrl  hold 0 servo
sgp2  ib2   xota2.gatep   hold 0 servo
sgn2  ib2   xota2.gaten   hold 0 servo
bvp2  svp2  0  v = v(vcmi) - 0.5*(v(x2p) - v(x2n))
bvn2  svn2  0  v = v(vcmi) + 0.5*(v(x2p) - v(x2n))
svp2  svp2  vg2p  hold 0 servo
svn2  svn2  vg2n  hold 0 servo

.nodeset v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9
+ v(xota1.stage1p)=0.6 v(xota1.stage1n)=0.6 v(xota2.stage1p)=0.6 v(xota2.stage1n)=0.6
+ v(xota1.cmctrl)=0.75 v(xota2.cmctrl)=0.75 v(xota1.tail)=1.0 v(xota2.tail)=1.0

.options method=gear reltol=1e-4
.save v(x1p) v(x1n) v(vdd) v(xota1.tail) v(drep) i(vam1) i(vam2)

.control
op
let vds = v(vdd) - v(xota1.tail)
let vdsat = abs(@m.xrep.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = vds - vdsat
echo "tail_headroom_v = $&headroom"

* clocked run, figures from the last period
tran 0.2n 3.2u 0 1n
let tlast = 12*period
let tend = tlast + period
* 2 ns before ph2 falls
let tsample = tlast + period/2 - 7n
meas tran cm_p find v(x1p) at=$&tsample
meas tran cm_n find v(x1n) at=$&tsample
meas tran i1 avg i(vam1) from=$&tlast to=$&tend
meas tran i2 avg i(vam2) from=$&tlast to=$&tend
let cm = 0.5*(cm_p + cm_n)
let i1u = i1*1e6
let i2u = i2*1e6
echo "output_cm_v = $&cm"
echo "ota1_current_ua = $&i1u"
echo "ota2_current_ua = $&i2u"
rusage time
.endc

.end
