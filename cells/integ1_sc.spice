* =============================================================================
* integ1_sc.spice        first integrator capacitors, switches and DAC
* =============================================================================

.subckt integ1_sc bpp bpn vgp vgn outp outn x2p x2n vcmi vrefp vrefn d db
+ ph1 ph1d ph1db ph2 ph2d ph2db rst vdd vss

* -----------------------------------------------------------------------------
* Cs1, four 250 fF units per side, also the one-bit DAC
* -----------------------------------------------------------------------------
xcsp00 tpp  bpp   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp01 tpp  bpp   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp02 tpp  bpp   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp03 tpp  bpp   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn00 tpn  bpn   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn01 tpn  bpn   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn02 tpn  bpn   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn03 tpn  bpn   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* -----------------------------------------------------------------------------
* Ci1, 28 units per side, top plate on the virtual ground
* -----------------------------------------------------------------------------
xcip00 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip01 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip02 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip03 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip04 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip05 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip06 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip07 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip08 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip09 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip10 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip11 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip12 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip13 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip14 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip15 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip16 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip17 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip18 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip19 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip20 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip21 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip22 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip23 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip24 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip25 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip26 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip27 vgp  outn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin00 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin01 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin02 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin03 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin04 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin05 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin06 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin07 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin08 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin09 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin10 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin11 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin12 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin13 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin14 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin15 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin16 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin17 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin18 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin19 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin20 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin21 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin22 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin23 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin24 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin25 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin26 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin27 vgn  outp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* -----------------------------------------------------------------------------
* Resonator, Cg from X2
* -----------------------------------------------------------------------------
* Switched like Cs2 but not crossed, so each clock moves X1 by -g X2. The
* 1.16 um square gives g of 4.4e-4 to 5.5e-4 over the capacitor corners with
* the drawn cell's wiring, inside 4e-4 to 6e-4, so its perimeter share and its
* switches' parasitics don't matter.
xcgp   tgp   bgp   sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xcgn   tgn   bgn   sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xm12p  bgp   ph1d  x2p   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ 4 fF, minimum devices
xm13p  bgp   ph1db x2p   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ lvt: X2 sits mid-rail
xm12n  bgn   ph1d  x2n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm13n  bgn   ph1db x2n   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14a  bgp   ph2d  bgn   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ bottom plates shorted, X2 common mode kept
xm14b  bgp   ph2db bgn   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15p  tgp   ph1   vcmi  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15n  tgn   ph1   vcmi  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16p  tgp   ph2   vgp   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ not crossed: the p sample lands on the Ci that feeds outn
xm16n  tgn   ph2   vgn   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Top-plate switches
* -----------------------------------------------------------------------------
xm1p   tpp   ph1   vcmi  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ 1 pF to vcmi in 110 ns, tau about 1 ns
xm1n   tpn   ph1   vcmi  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1pr  tpp   rst   vcmi  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ reset holds the top plates at vcmi
xm1nr  tpn   rst   vcmi  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2p   tpp   ph2   spp   vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                   $ crossed, so the p sample lands on the Ci that feeds outp
xm2pr  spp   rstb  vgn   vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                   $ in series, keeps DAC charge off the OTA during reset
xm2n   tpn   ph2   spn   vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2nr  spn   rstb  vgp   vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* -----------------------------------------------------------------------------
* DAC switches on the Cs1 bottom plates
* -----------------------------------------------------------------------------
xm3p   bpp   rpb   vrefp vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58              $ lvt: 1.4 V leaves 0.3 V of overdrive on a standard PMOS at ss_cold
xm3n   bpn   rnb   vrefp vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4p   bpp   lp   vrefn vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                   $ 0.4 V, about 400 ohm against 1 pF
xm4n   bpn   ln   vrefn vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* -----------------------------------------------------------------------------
* DAC gating, ph2d and the decision
* -----------------------------------------------------------------------------
* rpb and rnb are active low
* An NMOS DAC switch pulls its bottom plate down by up to 0.85 V, which kicks
* the crossed virtual ground and its Cs1 top plate towards vss. The long
* pull-up turns that switch on slowly, so the plate falls 7 to 22 ns after ph2d
* rises (ff to ss), and the short pull-down still turns it off within 1 ns of
* ph2d falling.
xm5a   rpb   ph2d  nd1   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ NAND of ph2d and d
xm5b   nd1   d     vss   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5c   rpb   ph2d  vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5d   rpb   d     vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6a   rnb   ph2d  nd2   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ NAND of ph2d and db
xm6b   nd2   db    vss   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6c   rnb   ph2d  vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6d   rnb   db    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7a   ln   rpb   vss   vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88               $ n side to vrefn with d high
xm7b   ln   rpb   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=4      ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ weak pull-up, xm4n turns on slowly
xm8a   lp   rnb   vss   vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88               $ p side to vrefn with db high
xm8b   lp   rnb   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=4      ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ weak pull-up, xm4p turns on slowly

* -----------------------------------------------------------------------------
* Reset
* -----------------------------------------------------------------------------
xm9a   rstb  rst   vss   vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xm9b   rstb  rst   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10   vgp   rst   vgn   vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ virtual grounds together, both near vcmi
xm10p  vgp   rst   vcmi  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ virtual grounds to vcmi, or their common mode takes 30 clocks to return
xm10n  vgn   rst   vcmi  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11a  outp  rst   outn  vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ outputs together, must overpower the open-loop OTA
xm11b  outp  rstb  outn  vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ lvt, mid-rail at ss_cold
.ends integ1_sc
