* =============================================================================
* integrator1.spice        first integrator, OTA beside its capacitor array
* =============================================================================

.subckt integrator1 bpp bpn outp outn x2p x2n vcmi vcm vrefp vrefn d db ibias
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst vdd vss
xsc  bpp bpn vgp vgn outp outn x2p x2n vcmi vrefp vrefn d db
+    ph1 ph1d ph1db ph2 ph2d ph2db rst vdd vss integ1_sc
xota vgp vgn outp outn vcm ibias ph1 ph1b ph2 ph2b vdd vss ota
.ends integrator1
