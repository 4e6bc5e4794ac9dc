int1_op: on-resistance of the integrator switches near mid-rail

* =============================================================================
* int1_op.sp        integrator switch resistance at the operating point
* =============================================================================

* Each instance is held in the phase whose switches are measured. A closed
* switch has no voltage across it at the operating point, so 1/gds of its
* devices is its on-resistance.

vdd   vdd    0  {vdd}
vrp   vrefp  0  1.4
vrn   vrefn  0  0.4
vcmi  vcmi   0  0.5
vcm   vcm    0  0.9
vhi   hi     0  {vdd}
vlo   lo     0  0

* -----------------------------------------------------------------------------
* integ1_sc in ph2d with d high, then in reset
* -----------------------------------------------------------------------------
xdac  bpp bpn vcmi vcmi vcm vcm vcm vcm vcmi vrefp vrefn hi lo lo lo hi hi hi lo lo vdd 0 integ1_sc
xrst  bpp bpn vcmi vcmi vcm vcm vcm vcm vcmi vrefp vrefn hi lo lo lo hi lo lo hi hi vdd 0 integ1_sc

* -----------------------------------------------------------------------------
* integ2_sc tracking X1 in ph1d, then shorting its bottom plates in ph2d
* -----------------------------------------------------------------------------
xtrk  vcm vcm vcmi vcmi vcm vcm vcmi hi hi lo lo lo hi lo vdd 0 integ2_sc
xsht  vcm vcm vcmi vcmi vcm vcm vcmi lo lo hi hi hi lo lo vdd 0 integ2_sc
rbp   bpp 0 1e12
rbn   bpn 0 1e12

.op

.control
op
let g3 = @m.xdac.xm3p.msky130_fd_pr__pfet_01v8_lvt[gds]
let g4 = @m.xdac.xm4n.msky130_fd_pr__nfet_01v8[gds]
let g11 = @m.xrst.xm11a.msky130_fd_pr__nfet_01v8[gds] + @m.xrst.xm11b.msky130_fd_pr__pfet_01v8_lvt[gds]
let g2 = @m.xtrk.xm1p.msky130_fd_pr__nfet_01v8[gds] + @m.xtrk.xm2p.msky130_fd_pr__pfet_01v8_lvt[gds]
let g3s = @m.xsht.xm3a.msky130_fd_pr__nfet_01v8[gds] + @m.xsht.xm3b.msky130_fd_pr__pfet_01v8_lvt[gds]
let ron_dac_refp = 1/g3
let ron_dac_refn = 1/g4
let ron_int1_reset = 1/g11
let ron_int2_track = 1/g2
let ron_int2_short = 1/g3s
let ron_dac_worst = ron_dac_refn
if ron_dac_refp > ron_dac_refn
  let ron_dac_worst = ron_dac_refp
end
echo "ron_dac_refp_ohm = $&ron_dac_refp"
echo "ron_dac_refn_ohm = $&ron_dac_refn"
echo "ron_int1_reset_ohm = $&ron_int1_reset"
echo "ron_int2_track_ohm = $&ron_int2_track"
echo "ron_int2_short_ohm = $&ron_int2_short"
echo "ron_dac_worst_ohm = $&ron_dac_worst"
rusage time
.endc

.end
