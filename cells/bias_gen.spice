* =============================================================================
* bias_gen.spice        constant-gm reference, OTA currents and vcmi
* =============================================================================

.subckt bias_gen en ib1 ib2 vcmi vdd vss

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
xmenp  enb      en       vdd    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58  $ logic inverter
xmenn  enb      en       vss    vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
xmoffp vp       en       vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ holds the mirrors off while disabled
xmoffn vn       enb      vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ holds the sinks off
xmoffc vcmi     enb      vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ parks vcmi at vss

* -----------------------------------------------------------------------------
* Beta multiplier
* -----------------------------------------------------------------------------
xmn1   vn       vn       vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=4    nf=2   ad=0.58   as=0.58   pd=4.58   ps=4.58  $ two 1 uA units
xmn2   vp       vn       vsr    vss  sky130_fd_pr__nfet_01v8     w=8     l=4    nf=8   ad=2.32   as=2.32   pd=16.58  ps=16.58 $ K = 4
xrs    vsr      vss      vss         sky130_fd_pr__res_high_po_0p69  l=90                                       $ about 43 kOhm, 2 uA at tt
xmp1   vp       vp       vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    nf=2   ad=1.16   as=1.16   pd=8.58   ps=8.58  $ 2 um fingers like the OTA mirrors
xmp2   vn       vp       vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    nf=2   ad=1.16   as=1.16   pd=8.58   ps=8.58

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* kick is pulled up while vn is low and pulls vp down until the loop conducts
xmsup1 kick     enb      pull   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=20          ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ two longest devices in series, under 0.6 uA
xmsup2 pull     enb      vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=20          ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmsud  kick     vn       vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=1           ad=0.58   as=0.58   pd=4.58   ps=4.58  $ sinks over 5 uA once vn is up
xmsuk  vp       kick     vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xmsue  kick     enb      vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
xmib1  ib1      vn       vss    vss  sky130_fd_pr__nfet_01v8     w=3     l=4    nf=3   ad=0.87   as=0.87   pd=6.58   ps=6.58  $ 3 uA for OTA1
xmib2  ib2      vn       vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=4           ad=0.29   as=0.29   pd=2.58   ps=2.58  $ 1 uA for OTA2
xmp3   vcmi     vp       vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    nf=2   ad=1.16   as=1.16   pd=8.58   ps=8.58  $ 2 uA into the vcmi diode
xmcmi  vcmi     vcmi     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=1           ad=1.74   as=1.74   pd=12.58  ps=12.58 $ about 0.5 V and 25 kOhm
xcdec  vcmi     vss                  sky130_fd_pr__cap_mim_m3_1    w=44.57 l=44.57                              $ 4 pF against the top-plate charge of each ph1

.ends bias_gen
