int1_op: on-resistance of the integrator switches near mid-rail

* =============================================================================
* int1_op.sp        integrator switch resistance from forced currents
* =============================================================================

* Each instance is held in the phase whose switches are measured, a small
* current is forced through the closed switch, and the on-resistance is the
* drop between its nets over that current.

.param iforce = 1u

vdd   vdd    0  {vdd}
vrp   vrefp  0  1.4
vrn   vrefn  0  0.4
vcmi  vcmi   0  0.5
vcm   vcm    0  0.9
vhi   hi     0  {vdd}
vlo   lo     0  0

* -----------------------------------------------------------------------------
* integ1_sc in ph2d with d high: bpp to vrefp, bpn to vrefn
* -----------------------------------------------------------------------------
xdac  bpp bpn vcmi vcmi vcm vcm vcm vcm vcmi vrefp vrefn hi lo
+     lo lo hi hi hi lo lo vdd 0 integ1_sc
ibpp  0 bpp {iforce}
ibpn  0 bpn {iforce}

* -----------------------------------------------------------------------------
* integ1_sc in reset: outputs shorted
* -----------------------------------------------------------------------------
xrst  vcm vcm vcmi vcmi rop vcm vcm vcm vcmi vrefp vrefn hi lo
+     lo lo hi lo lo hi hi vdd 0 integ1_sc
irop  0 rop {iforce}

* -----------------------------------------------------------------------------
* integ2_sc with ph1d and ph2d both on, so a current forced into inp runs
* through the track gate, the bottom-plate short and the other track gate
* -----------------------------------------------------------------------------
xtrk  tin vcm vcmi vcmi vcm vcm vcmi lo hi lo lo hi lo lo vdd 0 integ2_sc
itin  0 tin {iforce}

.op

.control
op
let ron_dac_refp = (v(bpp) - v(vrefp))/@ibpp[dc]
let ron_dac_refn = (v(bpn) - v(vrefn))/@ibpn[dc]
let ron_int1_reset = (v(rop) - v(vcm))/@irop[dc]
let ron_int2_track = (v(tin) - v(xtrk.bpp))/@itin[dc]
let ron_int2_short = (v(xtrk.bpp) - v(xtrk.bpn))/@itin[dc]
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
