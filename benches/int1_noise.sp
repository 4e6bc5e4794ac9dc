int1_noise: first-integrator thermal noise per sample, ph1 and ph2 held

* =============================================================================
* int1_noise.sp        sampled thermal noise of integrator1, per phase
* =============================================================================

* ngspice has no periodic noise analysis, so each phase is held as a DC state
* and its noise is integrated over frequency from 100 kHz, which leaves out the
* OTA's flicker noise near the band. Every figure here is an estimate from
* .noise of held phases: it ignores noise folding and the part of ph2 left
* unsettled.
*
* ph1 gives the noise across Cs1 at the end of tracking. ph2 gives the noise
* across Cs1 with its top plate on the virtual ground, which is the charge that
* stays on Ci1 each clock, and the noise of X1 across Ci1. Of the OTA's noise
* vn, the part on Cp (the pair's gate and the virtual-ground wiring) leaves
* Cp (vn[n] - vn[n-1]) on Ci1, a first difference, so it is given apart and is
* not in noise_in_uv. X1 / (a1 (1 + Cp/Cs1)) is printed beside the Cs1 read,
* which a clocked transient matched and the X1 ratio overstated by 0.6 dB
* (design notes, section 1.14).

* The switches' and references' share of ph2 is found on a second copy of
* integ1_sc with a noiseless ideal OTA. Referred to its bottom-plate source,
* its noise is the series voltage noise of the Cs1 branch, which is then
* shaped by the real loop's response from the same source.
*
* The DC state is that of ota1_loop: the OTA held in ph2, the floating nodes
* set through 1 TH inductors, which are noiseless and open at every analysis
* frequency. The virtual-ground servo resistors are noiseless as well.

.param a1     = {4/28}
.param rboot  = 300
.param flow   = 100k
.param fhigh  = 100g
.param table  = 0
.param ref_sigma = 0
.param ref_hold  = 2n

* -----------------------------------------------------------------------------
* Supply, references and OTA phases
* -----------------------------------------------------------------------------
vdd   vdd    0      {vdd}
vcm   vcm_s  0      0.9
rcm   vcm_s  vcm    20
vrp   vrp_s  0      1.4 ac 0
rrp   vrp_s  vrefp  20
vrn   vrn_s  0      0.4 ac 0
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
xota   inp inn outp outn vcm ib1 lo hi hi lo vdd 0 ota
vtp    inp    vgp    dc 0 ac 0
vtn    inn    vgn    dc 0 ac 0
xsc    bpp bpn vgp vgn outp outn vcm vcm vcmi vrefp vrefn hi lo
+      s1 s1d s1db s2 s2d s2db lo vdd 0 integ1_sc

* -----------------------------------------------------------------------------
* Next stage in ph2: integ2_sc with its bottom plates shorted, adder in reset
* -----------------------------------------------------------------------------
xsc2   outp outn vcmi vcmi vcm vcm vcmi lo lo hi hi hi lo lo vdd 0 integ2_sc
xadd   vcm vcm outp outn vcm vcm sump sumn vcm lo hi hi lo hi lo vdd 0 adder

* -----------------------------------------------------------------------------
* Second integ1_sc with an ideal OTA, for the switch noise of ph2
* -----------------------------------------------------------------------------
* Own references, so its switch noise stays out of the first copy
rrpb   vrp_b  vrefpb  20
vrpb   vrp_b  0      1.4 ac 0
rrnb   vrn_b  vrefnb  20
vrnb   vrn_b  0      0.4
bvcmb  vcmib  0      v = v(vcmi)
vocb   ocmb   0      0.9
eopb   outpb  ocmb   vgpb   vgnb   5e4
eonb   outnb  ocmb   vgnb   vgpb   5e4
rbpb   vinp   bppb   1e12  noisy=0
rbnb   vinn   bpnb   1e12  noisy=0
lgpb   vcmib  vgpb   1e12
lgnb   vcmib  vgnb   1e12
xscb   bppb bpnb vgpb vgnb outpb outnb ocmb ocmb vcmib vrefpb vrefnb hi lo
+      s1 s1d s1db s2 s2d s2db lo vdd 0 integ1_sc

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
ecib1  ncib1  0      outpb  vgnb     1
ecib2  ncib   ncib1  vgpb   outnb    1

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
.csparam tab   = {table}
.csparam rsig  = {ref_sigma}
.csparam rhold = {ref_hold}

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
if $&tab > 0
  noise v(nci) vip dec 20 $&flo $&fhi 1
  set filetype = ascii
  setplot noise3
  write int1_noise_ph2_density.raw
  setplot noise4
  write int1_noise_ph2_total.raw
else
  noise v(nci) vip dec 20 $&flo $&fhi
end

* switch noise of the ideal-OTA copy, as a series voltage in the Cs1 branch
noise v(ncib) vrpb dec 20 $&flo $&fhi

* poly resistor
noise v(rpoly) vip dec 20 1k 1t

* ph2 across Cs1, the charge that stays on Ci1
noise v(ncs) vip dec 20 $&flo $&fhi

* a1 and Cp/Cs1 at 1 kHz: differential drive at the bottom plates, then at
* test sources in series with the OTA inputs
alter @vrp[acmag] = 0.5
alter @vrn[acmag] = 0.5
alter @vrn[acphase] = 180
ac lin 1 1k 1k
let a1_now = mag(v(nci))
set a1_kept = "$&a1_now"
alter @vrp[acmag] = 0
alter @vrn[acmag] = 0
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac lin 1 1k 1k
let cp_now = mag(v(nci))/$a1_kept - 1
set cp_kept = "$&cp_now"

* loop response from the bottom plates over the noise band
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @vrp[acmag] = 0.5
alter @vrn[acmag] = 0.5
ac dec 20 $&flo $&fhi

* ph2 switch noise through the loop, trapezoids over the shared grid
let a1m = $a1_kept
let cp_ratio = $cp_kept
let gain2 = (mag(v(nci))/a1m)^2
let psd = noise5.inoise_spectrum^2*gain2
let freq = real(frequency)
let last = length(freq) - 1
let lower = psd[0,last-1]
let upper = psd[1,last]
let step = freq[1,last] - freq[0,last-1]
let slices = 0.5*(lower + upper)*step
let ktc_var = mean(slices)*length(slices)

* figures, RMS per sample, differential, referred to the input
let kt = 1.380649e-23*op1.tkelvin
let ph1_uv = 1e6*noise2.onoise_total
let x1_uv = 1e6*noise4.onoise_total
let ph2_uv = x1_uv/a1m
let ktc_uv = 1e6*sqrt(ktc_var)
let ota_x1_uv = sqrt(max(0, ph2_uv^2 - ktc_uv^2))
let ota_ratio_uv = ota_x1_uv/(1 + cp_ratio)
let cs1_uv = 1e6*noise10.onoise_total
let ota_uv = sqrt(max(0, cs1_uv^2 - ktc_uv^2))
let ota_cp_uv = ota_uv*cp_ratio
let total_uv = sqrt(ph1_uv^2 + ktc_uv^2 + ota_uv^2)
let ota_share = ota_uv^2/(2*ph1_uv^2)
let poly_ratio = noise8.onoise_total^2/(kt/1e-12)
echo "a1_measured = $&a1m"
echo "noise_ph1_uv = $&ph1_uv"
echo "noise_ph2_x1_uv = $&x1_uv"
echo "noise_ph2_ktc_uv = $&ktc_uv"
echo "noise_ota_uv = $&ota_uv"
echo "noise_ota_cp_uv = $&ota_cp_uv"
echo "noise_ph2_cs1_uv = $&cs1_uv"
echo "noise_ota_x1_ratio_uv = $&ota_ratio_uv"
echo "cp_over_cs1 = $&cp_ratio"
echo "noise_in_uv = $&total_uv"
echo "ota1_noise_share = $&ota_share"
echo "poly_ktc_ratio = $&poly_ratio"

* Cs1 term of a seeded source held for ref_hold in series with the p input,
* for the clocked check int1_noise_tran, read both ways
if $&rsig > 0
  alter @vrp[acmag] = 0
  alter @vrn[acmag] = 0
  alter @vtp[acmag] = 1
  alter @vtn[acmag] = 0
  ac dec 50 $&flo $&fhi
  let rfreq = real(frequency)
  let rlast = length(rfreq) - 1
  let rarg = pi*rfreq*$&rhold
  let rpsd = 2*$&rsig^2*$&rhold*(sin(rarg)/rarg)^2
  let rx1 = rpsd*mag(v(nci))^2
  let rcs = rpsd*mag(v(ncs))^2
  let rstep = rfreq[1,rlast] - rfreq[0,rlast-1]
  let rx1_var = mean(0.5*(rx1[0,rlast-1] + rx1[1,rlast])*rstep)*rlast
  let rcs_var = mean(0.5*(rcs[0,rlast-1] + rcs[1,rlast])*rstep)*rlast
  let ref_estimate_uv = 1e6*sqrt(rcs_var)
  let ref_x1_ratio_uv = 1e6*sqrt(rx1_var)/($a1_kept*(1 + $cp_kept))
  let ref_sigma_uv = 1e6*$&rsig
  let ref_hold_ns = 1e9*$&rhold
  echo "ref_sigma_uv = $&ref_sigma_uv"
  echo "ref_hold_ns = $&ref_hold_ns"
  echo "ref_estimate_uv = $&ref_estimate_uv"
  echo "ref_x1_ratio_uv = $&ref_x1_ratio_uv"
end
rusage time
.endc

.end
