* =============================================================================
* ota.spice        two-stage class-AB OTA with switched-capacitor CMFB
* =============================================================================

.subckt ota inp inn outp outn vcm ibias ph1 ph1b ph2 ph2b vdd vss

* -----------------------------------------------------------------------------
* Reference mirror
* -----------------------------------------------------------------------------
* 2 um fingers throughout, since the narrow-width shift of pfet_01v8 is large.
* The layout ends the second mirror row with a shorted dummy on either side.
xmref  ibias    ibias    vdd    vdd  sky130_fd_pr__pfet_01v8     w=12    l=2    nf=6   ad=3.48   as=3.48   pd=24.58  ps=24.58 $ 3 uA in OTA1, 1 uA in OTA2
xmtail tail     ibias    vdd    vdd  sky130_fd_pr__pfet_01v8     w=64    l=2    nf=32  ad=18.56  as=18.56  pd=128.6  ps=128.6 $ 16 uA, Vdsat near 0.12 V for headroom at ss_cold
xmnbf  nbias    ibias    vdd    vdd  sky130_fd_pr__pfet_01v8     w=10    l=2    nf=5   ad=2.9    as=2.9    pd=20.58  ps=20.58 $ load diode 2 uA plus the CMFB share 0.5 uA
xmcrf  cmref    ibias    vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58  $ 0.5 uA, nominal current of xmcm

* -----------------------------------------------------------------------------
* Input pair, n-well on the common source
* -----------------------------------------------------------------------------
* Each device is two finger pairs of 9 um, placed ABBA ABBA between shorted
* dummies.
xmip1  stage1p  inp      tail   tail sky130_fd_pr__pfet_01v8_lvt w=36    l=1.2  nf=4   ad=5.22   as=5.22   pd=37.16  ps=37.16 $ lvt leaves the tail 0.45 V at ss_cold
xmip2  stage1p  inp      tail   tail sky130_fd_pr__pfet_01v8_lvt w=36    l=1.2  nf=4   ad=5.22   as=5.22   pd=37.16  ps=37.16
xmin1  stage1n  inn      tail   tail sky130_fd_pr__pfet_01v8_lvt w=36    l=1.2  nf=4   ad=5.22   as=5.22   pd=37.16  ps=37.16
xmin2  stage1n  inn      tail   tail sky130_fd_pr__pfet_01v8_lvt w=36    l=1.2  nf=4   ad=5.22   as=5.22   pd=37.16  ps=37.16

* -----------------------------------------------------------------------------
* First-stage loads
* -----------------------------------------------------------------------------
* The CMFB steals current from the load diode, because a gate driven straight
* from the sense capacitors would close a positive loop through stage two.
xmnbd  nbias    nbias    vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=4    nf=2   ad=0.58   as=0.58   pd=4.58   ps=4.58  $ two 1 uA units, long for low load noise
xmlp   stage1p  nbias    vss    vss  sky130_fd_pr__nfet_01v8     w=8     l=4    nf=8   ad=2.32   as=2.32   pd=16.58  ps=16.58 $ eight units, half the tail
xmln   stage1n  nbias    vss    vss  sky130_fd_pr__nfet_01v8     w=8     l=4    nf=8   ad=2.32   as=2.32   pd=16.58  ps=16.58
xmcm   nbias    cmctrl   vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=8           ad=0.29   as=0.29   pd=2.58   ps=2.58  $ L = 8 keeps the CM loop below the nbias pole
xmcrd  cmref    cmref    vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=8           ad=0.29   as=0.29   pd=2.58   ps=2.58  $ replica of xmcm, the CMFB reference

* -----------------------------------------------------------------------------
* Class-AB output stage
* -----------------------------------------------------------------------------
* gatep and gaten are reset to ibias in every ph1 and follow stage1p and
* stage1n through Cb in ph2, so the PMOS pushes while the NMOS pulls. Four
* fingers a device keep the output stage within the height of the switch rows.
xmonp  outp     stage1p  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=9     l=0.7  nf=4   ad=1.305  as=1.958  pd=10.16  ps=15.24 $ lvt keeps stage1 low enough for the pair at ff_hot
xmonn  outn     stage1n  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=9     l=0.7  nf=4   ad=1.305  as=1.958  pd=10.16  ps=15.24
xmopp  outp     gatep    vdd    vdd  sky130_fd_pr__pfet_01v8     w=10    l=0.5  nf=4   ad=1.45   as=2.175  pd=11.16  ps=16.74 $ 13 uA quiescent with its gate at ibias
xmopn  outn     gaten    vdd    vdd  sky130_fd_pr__pfet_01v8     w=10    l=0.5  nf=4   ad=1.45   as=2.175  pd=11.16  ps=16.74
xcbp   stage1p  gatep                sky130_fd_pr__cap_mim_m3_1    w=11.03 l=11.03                              $ 250 fF, ten times the PMOS gate
xcbn   stage1n  gaten                sky130_fd_pr__cap_mim_m3_1    w=11.03 l=11.03
xsgp1  gatep    ph1      ibias  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ minimum, 0.4 pF to refresh
xsgp2  gatep    ph1b     ibias  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35        ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ lvt, as ibias sits mid-rail
xsgn1  gaten    ph1      ibias  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsgn2  gaten    ph1b     ibias  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35        ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* Miller compensation
* -----------------------------------------------------------------------------
xrcp   stage1p  millerp  vss         sky130_fd_pr__res_high_po_0p35  l=8                                        $ about 8.3 kOhm, above 1/gm2 for a left-half-plane zero
xrcn   stage1n  millern  vss         sky130_fd_pr__res_high_po_0p35  l=8
xccp   millerp  outp                 sky130_fd_pr__cap_mim_m3_1    w=21.06 l=21.06                              $ 0.9 pF, sets the sampled OTA noise
xccn   millern  outn                 sky130_fd_pr__cap_mim_m3_1    w=21.06 l=21.06

* -----------------------------------------------------------------------------
* Switched-capacitor CMFB
* -----------------------------------------------------------------------------
* Cr holds vcm - cmref from ph1 and sits beside the sense capacitors in ph2
xcsp   cmctrl   outp                 sky130_fd_pr__cap_mim_m3_1    w=6.92  l=6.92                               $ 100 fF sense
xcsn   cmctrl   outn                 sky130_fd_pr__cap_mim_m3_1    w=6.92  l=6.92
xcrp   refctlp  refoutp              sky130_fd_pr__cap_mim_m3_1    w=4.85  l=4.85                               $ 50 fF, a third of the error each clock
xcrn   refctln  refoutn              sky130_fd_pr__cap_mim_m3_1    w=4.85  l=4.85
xs1pa  refoutp  ph1      vcm    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ minimum transmission gates
xs1pb  refoutp  ph1b     vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35        ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ lvt, as vcm and the outputs sit mid-rail
xs2pa  refctlp  ph1      cmref  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs2pb  refctlp  ph1b     cmref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs3pa  refoutp  ph2      outp   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs3pb  refoutp  ph2b     outp   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs4pa  refctlp  ph2      cmctrl vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs4pb  refctlp  ph2b     cmctrl vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs1na  refoutn  ph1      vcm    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs1nb  refoutn  ph1b     vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs2na  refctln  ph1      cmref  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs2nb  refctln  ph1b     cmref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs3na  refoutn  ph2      outn   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs3nb  refoutn  ph2b     outn   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs4na  refctln  ph2      cmctrl vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs4nb  refctln  ph2b     cmctrl vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35        ad=0.1218 as=0.1218 pd=1.42   ps=1.42

.ends ota
