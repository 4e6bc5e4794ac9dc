int1_noise: first-integrator thermal noise per sample, ph1 and ph2 held

* =============================================================================
* int1_noise.sp        sampled thermal noise of integrator1, per phase
* =============================================================================

* ngspice has no periodic noise analysis, so each phase is held as a DC state
* and its noise is integrated over frequency. The result is the variance that
* the opening switch freezes, which is an estimate: it ignores noise folding
* from the switching and the part of ph2 left unsettled.
*
* ph1 gives the noise across Cs1 at the end of tracking. ph2 gives the charge
* noise on Ci1, read as X1, which holds the OTA's noise and the ph2 kT/C of
* Cs1 through the DAC and top-plate switches. Integration runs from 100 kHz,
* which leaves out the OTA's flicker noise near the band and under 0.5 % of
* the thermal noise.
*
* The DC state is that of ota1_loop: the OTA held in ph2, the floating nodes
* set through 1 TH inductors, which are noiseless and open at every analysis
* frequency. The virtual-ground servo resistors are noiseless as well.

.param a1     = {4/28}
.param rboot  = 300
.param flow   = 100k
.param fhigh  = 100g

* -----------------------------------------------------------------------------
* Supply, references and OTA phases
* -----------------------------------------------------------------------------
vdd   vdd    0      {vdd}
vcm   vcm_s  0      0.9
rcm   vcm_s  vcm    20
vrp   vrp_s  0      1.4
rrp   vrp_s  vrefp  20
vrn   vrn_s  0      0.4
rrn   vrn_s  vrefn  20
ven   en     0      {vdd}
vhi   hi     0      {vdd}
vlo   lo     0      0

* -----------------------------------------------------------------------------
* Input, 200 ohm per side and a resistor for the boot switch
* -----------------------------------------------------------------------------
* The boot switch can't be held on in a DC state, because its gate is set by
* the charge on its bootstrap capacitor. Its on-resistance only sets the
* bandwidth of the ph1 noise, not its integral.
vip   vip_s  0      0.9 ac 1
rip   vip_s  vinp   200
rbp   vinp   bpp    {rboot}
vin   vin_s  0      0.9
rin   vin_s  vinn   200
rbn   vinn   bpn    {rboot}

* -----------------------------------------------------------------------------
* Phases of integ1_sc, ph1 held
* -----------------------------------------------------------------------------
vs1   s1     0      {vdd}
vs1d  s1d    0      {vdd}
vs1db s1db   0      0
vs2   s2     0      0
vs2d  s2d    0      0
vs2db s2db   0      {vdd}

* -----------------------------------------------------------------------------
* Bias, OTA1 in ph2, integ1_sc with the decision high, X2 at zero
* -----------------------------------------------------------------------------
xbias  en ib1 ib2 vcmi vdd 0 bias_gen
xref2  ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ OTA2 reference diode
xota   vgp vgn outp outn vcm ib1 lo hi hi lo vdd 0 ota
xsc    bpp bpn vgp vgn outp outn vcm vcm vcmi vrefp vrefn hi lo
+      s1 s1d s1db s2 s2d s2db lo vdd 0 integ1_sc

* -----------------------------------------------------------------------------
* Next stage in ph2: integ2_sc with its bottom plates shorted, adder in reset
* -----------------------------------------------------------------------------
xsc2   outp outn vcmi vcmi vcm vcm vcmi lo lo hi hi hi lo lo vdd 0 integ2_sc
xadd   vcm vcm outp outn vcm vcm sump sumn vcm lo hi hi lo hi lo vdd 0 adder

* -----------------------------------------------------------------------------
* DC servos, as in ota1_loop
* -----------------------------------------------------------------------------
bcm    scm    0      v = max(0.2, min(1.2, 0.5*(v(outp) + v(outn)) - v(vcm) + v(xota.cmref)))
rcmr   scm    xota.cmctrl  1g  noisy=0
lgp    ib1    xota.gatep   1e12
lgn    ib1    xota.gaten   1e12
xbref  en ibr1 ibr2 vcmir vdd 0 bias_gen
xrr1   ibr1 ibr1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrr2   ibr2 ibr2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
bvp    svp    0      v = v(vcmir) - 0.5*(v(outp) - v(outn))
bvn    svn    0      v = v(vcmir) + 0.5*(v(outp) - v(outn))
lvp    svp    vgp    1e12
lvn    svn    vgn    1e12
bgcp   gcp    0      v = v(vcmir) + 0.5*(v(vgp) - v(vgn))
bgcn   gcn    0      v = v(vcmir) - 0.5*(v(vgp) - v(vgn))
rgcp   vgp    gcp    244k  noisy=0
rgcn   vgn    gcn    244k  noisy=0

.nodeset v(outp)=0.9 v(outn)=0.9 v(xota.stage1p)=0.6 v(xota.stage1n)=0.6
+ v(xota.cmctrl)=0.75 v(xota.nbias)=0.7 v(xota.tail)=1.0 v(vcmi)=0.5
+ v(vgp)=0.5 v(vgn)=0.5 v(xbias.vn)=0.6 v(xbias.vp)=1.0 v(ib1)=0.6 v(ib2)=0.6

* -----------------------------------------------------------------------------
* Read-outs, differential across Cs1 and across Ci1
* -----------------------------------------------------------------------------
ecs1   ncs1   0      bpp    xsc.tpp  1
ecs2   ncs    ncs1   xsc.tpn  bpn    1
eci1   nci1   0      outp   vgn      1
eci2   nci    nci1   vgp    outn     1

* -----------------------------------------------------------------------------
* Poly resistor check, res_high_po on 1 pF, and the temperature
* -----------------------------------------------------------------------------
* The kit's poly resistor must make noise, or the OTA's Miller resistors and
* the bias would read quiet. Its noise on 1 pF must integrate to kT/C.
xrpoly rpoly  0      0      sky130_fd_pr__res_high_po_0p35 l=8
cpoly  rpoly  0      1p
btemp  ntemp  0      v = temper

.csparam a1c   = {a1}
.csparam flo   = {flow}
.csparam fhi   = {fhigh}
.csparam vsup  = {vdd}

.control
op
let vcmi_v = v(vcmi)
let out_cm_v = 0.5*(v(outp) + v(outn))
let out_dm_mv = 1e3*(v(outp) - v(outn))
let tkelvin = v(ntemp) + 273.15
echo "vcmi_v = $&vcmi_v"
echo "out_cm_v = $&out_cm_v"
echo "out_dm_mv = $&out_dm_mv"

* ph1, noise across Cs1
noise v(ncs) vip dec 20 $&flo $&fhi

* ph2, input off, top plates on the virtual grounds, DAC on
alter rbp r = 1e12
alter rbn r = 1e12
alter vs1 dc = 0
alter vs1d dc = 0
alter vs1db dc = $&vsup
alter vs2 dc = $&vsup
alter vs2d dc = $&vsup
alter vs2db dc = 0
noise v(nci) vip dec 20 $&flo $&fhi

* poly resistor
noise v(rpoly) vip dec 20 1k 1t

* figures, RMS per sample, differential
let kt = 1.380649e-23*op1.tkelvin
let ph1_uv = 1e6*noise2.onoise_total
let x1_uv = 1e6*noise4.onoise_total
let ph2_uv = x1_uv/a1c
let total_uv = sqrt(ph1_uv^2 + ph2_uv^2)
let ota_share = (ph2_uv^2 - ph1_uv^2)/(2*ph1_uv^2)
let poly_ratio = noise6.onoise_total^2/(kt/1e-12)
echo "noise_ph1_uv = $&ph1_uv"
echo "noise_ph2_x1_uv = $&x1_uv"
echo "noise_ph2_uv = $&ph2_uv"
echo "noise_in_uv = $&total_uv"
echo "ota_share_of_4ktc = $&ota_share"
echo "poly_ktc_ratio = $&poly_ratio"
rusage time
.endc

.end
