# =============================================================================
# integ1_sc.tcl        first integrator capacitors, switches and DAC
# =============================================================================

# -----------------------------------------------------------------------------
# DAC switches on the Cs1 bottom plates, W and L
# -----------------------------------------------------------------------------
set size(xm3p)  {6    0.35}
set size(xm3n)  {6    0.35}
set size(xm4p)  {3    0.15}
set size(xm4n)  {3    0.15}

# -----------------------------------------------------------------------------
# DAC gating, W and L
# -----------------------------------------------------------------------------
set size(xm5a)  {1    0.15}
set size(xm5b)  {1    0.15}
set size(xm5c)  {1    0.15}
set size(xm5d)  {1    0.15}
set size(xm6a)  {1    0.15}
set size(xm6b)  {1    0.15}
set size(xm6c)  {1    0.15}
set size(xm6d)  {1    0.15}
set size(xm7a)  {0.65 0.15}
set size(xm7b)  {0.42 4}
set size(xm8a)  {0.65 0.15}
set size(xm8b)  {0.42 4}

# -----------------------------------------------------------------------------
# Other switches, W and L
# -----------------------------------------------------------------------------
set size(xm1p)  {2    0.15}
set size(xm1n)  {2    0.15}
set size(xm1pr) {1    0.15}
set size(xm1nr) {1    0.15}
set size(xm2p)  {3    0.15}
set size(xm2n)  {3    0.15}
set size(xm2pr) {3    0.15}
set size(xm2nr) {3    0.15}
set size(xm9a)  {0.65 0.15}
set size(xm9b)  {1    0.15}
set size(xm10)  {4    0.15}
set size(xm10p) {1    0.15}
set size(xm10n) {1    0.15}
set size(xm11a) {4    0.15}
set size(xm11b) {8    0.35}
set size(xm12p) {0.42 0.15}
set size(xm12n) {0.42 0.15}
set size(xm13p) {0.42 0.35}
set size(xm13n) {0.42 0.35}
set size(xm14a) {0.42 0.15}
set size(xm14b) {0.42 0.35}
set size(xm15p) {0.42 0.15}
set size(xm15n) {0.42 0.15}
set size(xm16p) {0.42 0.15}
set size(xm16n) {0.42 0.15}

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------
set unit_w  11.03
set cg_w    1.16
set cs_trim 1.14

# Unit pitch keeps unrelated metal3 1.34 um from every MIM (capm.11) and leaves
# a 2.56 um metal4 channel between rows for the top-plate wires.
set px      14.5
set py      13.2

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
set ax      16.5
set ay_p    50.5
set ay_n    [expr {$ay_p + 81.43}]
set row_y   29.5
set x_first 9.0
set width   182.5

# =============================================================================
# Drawing helpers
# =============================================================================
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc v1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc v2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc v3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc hwire {layer x1 x2 y w} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 w} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc tag {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

proc place {cellname x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cellname child 0 0
}

# =============================================================================
# Start
# =============================================================================
drc off
file mkdir build/layout
cellname rename (UNNAMED) integ1_sc
set mim_unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
                  w $unit_w l $unit_w]
# The generator's 2 um floor is only its default, so Cg is made without the
# parameter check. 1.16 um stays above capm.1 (1.0 um).
set mim_cg   [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
                  w $cg_w l $cg_w wmin 1.0 lmin 1.0]

# Geometry of the 11.03 um unit about its cell origin
set capm_w  [expr {-$unit_w / 2.0 - 0.73}]
set capm_e  [expr {$unit_w / 2.0 - 0.73}]
set plate_x [expr {-0.73}]
set plate_h [expr {$unit_w / 2.0 - 0.195}]
set bot_h   [expr {$unit_w / 2.0 + 0.2}]
set bot_w   [expr {-$unit_w / 2.0 - 0.93}]
set bot_e   [expr {$unit_w / 2.0 + 0.93}]
set via_bx  [expr {$capm_e + 0.515}]
set strap_w [expr {$capm_e + 1.16}]
set strap_e [expr {$capm_e + 1.64}]

# =============================================================================
# Unit arrays, one a side
# =============================================================================
# Cs1 holds the four middle units of rows 2 and 3, Ci1 the other 28 units of
# rows 1 to 4, and rows 0 and 5 with columns 0 and 9 are dummies. Top plates
# reach metal4 channels between rows, bottom plates reach metal2 tracks under
# each row through via2 beside the MIM, dummies go to a metal3 ring on vss.
proc unit_array {ax ay top samp bot sbot x_top x_bot x_samp x_sbot} {
    global px py mim_unit cs_trim capm_e plate_x plate_h bot_h bot_w bot_e via_bx strap_w strap_e

    set ring_w [expr {$ax + $bot_w - 2.5}]
    set ring_e [expr {$ax + 9 * $px + $bot_e + 2.5}]
    set ring_s [expr {$ay - $bot_h - 2.5}]
    set ring_n [expr {$ay + 5 * $py + $bot_h + 2.5}]

    for {set r 0} {$r < 6} {incr r} {
        for {set c 0} {$c < 10} {incr c} {
            set x [expr {$ax + $c * $px}]
            set y [expr {$ay + $r * $py}]
            place $mim_unit $x $y
            set dummy [expr {$r == 0 || $r == 5 || $c == 0 || $c == 9}]
            set cs    [expr {($r == 2 || $r == 3) && ($c == 4 || $c == 5)}]

            if {$dummy} {
                # plates shorted, bottom plate to the ring
                rect m4 [expr {$x + $capm_e - 0.8}] [expr {$y - 2}] \
                        [expr {$x + $capm_e + 1.4}] [expr {$y + 2}]
                if {$c == 0} {
                    rect m3 [expr {$ring_w + 0.5}] [expr {$y - 0.5}] [expr {$x + $bot_w}] [expr {$y + 0.5}]
                } elseif {$c == 9} {
                    rect m3 [expr {$x + $bot_e}] [expr {$y - 0.5}] [expr {$ring_e - 0.5}] [expr {$y + 0.5}]
                } elseif {$r == 0} {
                    rect m3 [expr {$x - 0.5}] [expr {$ring_s + 0.5}] [expr {$x + 0.5}] [expr {$y - $bot_h}]
                } else {
                    rect m3 [expr {$x - 0.5}] [expr {$y + $bot_h}] [expr {$x + 0.5}] [expr {$ring_n - 0.5}]
                }
                continue
            }

            # top plate to the channel below or above
            if {$r == 1 || ($r == 2 && !$cs) || ($r == 3 && $cs)} {
                set ych [expr {$y - $py / 2.0}]
                rect m4 [expr {$x + $plate_x - 1}] [expr {$ych}] \
                        [expr {$x + $plate_x + 1}] [expr {$y - $plate_h + 0.1}]
            } else {
                set ych [expr {$y + $py / 2.0}]
                rect m4 [expr {$x + $plate_x - 1}] [expr {$y + $plate_h - 0.1}] \
                        [expr {$x + $plate_x + 1}] [expr {$ych}]
            }

            # east of Cs1, rows 1 and 4 join the channel beside Cs1 too
            if {$c >= 6 && $r == 1} {
                rect m4 [expr {$x + $plate_x - 1}] [expr {$y + $plate_h - 0.1}] \
                        [expr {$x + $plate_x + 1}] [expr {$y + $py / 2.0}]
            } elseif {$c >= 6 && $r == 4} {
                rect m4 [expr {$x + $plate_x - 1}] [expr {$y - $py / 2.0}] \
                        [expr {$x + $plate_x + 1}] [expr {$y - $plate_h + 0.1}]
            }

            # bottom plate to its track, Cs1 through the bridges below
            if {$cs} continue
            if {$r == 1 || $r == 4} {
                set t 0
            } else {
                set t -2.5
            }
            v2 [expr {$x + $via_bx}] [expr {$y + $t}]

            # east of Cs1, rows 2 and 3 drop to the track of row 1 or 4
            if {$c >= 6 && $r == 2} {
                vwire m2 [expr {$x + $via_bx}] [expr {$y - $py}] [expr {$y + $t}] 0.4
            } elseif {$c >= 6 && $r == 3} {
                vwire m2 [expr {$x + $via_bx}] [expr {$y + $t}] [expr {$y + $py}] 0.4
            }
        }
    }

    # dummy ring
    rect m3 $ring_w $ring_s $ring_e [expr {$ring_s + 1}]
    rect m3 $ring_w [expr {$ring_n - 1}] $ring_e $ring_n
    rect m3 $ring_w $ring_s [expr {$ring_w + 1}] $ring_n
    rect m3 [expr {$ring_e - 1}] $ring_s $ring_e $ring_n

    # top-plate channels
    # No vgp channel runs along Cs1, because the 0.4 um from a channel to the
    # Cs1 bottom plates gave 1.9 fF from bpp to vgp. The channels beside rows 2
    # and 3 stop at columns 3 and 6, and their east parts reach the west end
    # through the top plates of rows 1 and 4.
    set x_c8 [expr {$ax + 8 * $px + $plate_x + 1}]
    set x_c4 [expr {$ax + 4 * $px + $plate_x - 1}]
    set x_c3 [expr {$ax + 3 * $px + $plate_x + 1}]
    set x_c6 [expr {$ax + 6 * $px + $plate_x - 1}]
    foreach k {0 4} {
        hwire m4 [expr {$x_top - 0.5}] $x_c8 [expr {$ay + ($k + 0.5) * $py}] 1.0
    }
    foreach k {1 3} {
        hwire m4 [expr {$x_top - 0.5}] $x_c3 [expr {$ay + ($k + 0.5) * $py}] 1.0
        hwire m4 $x_c6 $x_c8 [expr {$ay + ($k + 0.5) * $py}] 1.0
    }
    hwire m4 $x_c4 [expr {$x_samp + 0.3}] [expr {$ay + 2.5 * $py}] 1.0

    # The Cs1 channel widens beside Cs1 to trim a1. It leaves a1 0.04 % high
    # with an ideal amplifier, which the drawn OTA's finite gain takes back.
    hwire m4 [expr {$ax + 4 * $px + $bot_w}] [expr {$ax + 5 * $px + $bot_e}] \
             [expr {$ay + 2.5 * $py}] $cs_trim

    # Cs1 screen
    # Column 5 of Cs1 brings its bottom plate up on metal4 2 um from the Ci1
    # top plates of column 6, which gave 0.8 fF from bpp to vgp. A strip on the
    # Ci1 bottom plate net between them takes that coupling, and it reaches
    # that net through the strap of the unit below or above.
    set x_cs5    [expr {$ax + 5 * $px}]
    set x_screen [expr {$x_cs5 + 7.3}]
    foreach y_unit    [list [expr {$ay + $py}] [expr {$ay + 4 * $py}]] \
            y_channel [list [expr {$ay + 1.5 * $py}] [expr {$ay + 3.5 * $py}]] \
            y_end     [list [expr {$ay + 2 * $py + 5.4}] [expr {$ay + 3 * $py - 5.4}]] {
        vwire m4 [expr {$x_cs5 + ($strap_w + $strap_e) / 2.0}] $y_unit $y_channel \
                 [expr {$strap_e - $strap_w}]
        hwire m4 [expr {$x_cs5 + $strap_w}] [expr {$x_screen + 0.3}] $y_channel 1.0
        vwire m4 $x_screen $y_channel $y_end 0.6
    }

    # bottom-plate tracks
    # No track runs under a plate of the other capacitor. Crossing tracks put
    # 23 fF between each Cs1 bottom plate and the output on its Ci1, which
    # carried the input step of mid ph1 onto X1 too late for the OTA to settle
    # at ss_cold (0.07 % of the int1_settle step error).
    set x_b8 [expr {$ax + 8 * $px + $via_bx + 0.2}]
    set x_b3 [expr {$ax + 3 * $px + $via_bx + 0.2}]
    foreach r {1 2 3 4} t {0 -2.5 -2.5 0} x_end [list $x_b8 $x_b3 $x_b3 $x_b8] {
        set y [expr {$ay + $r * $py + $t}]
        hwire m2 [expr {$x_bot - 0.2}] $x_end $y 0.4
        v2 $x_bot $y
    }

    # Cs1 bottom plates, bridged across the channel between rows 2 and 3,
    # leave on metal2 under the Cs1 top-plate channel
    set y_cs [expr {$ay + 2.5 * $py}]
    foreach c {4 5} {
        set xv [expr {$ax + $c * $px + $via_bx}]
        rect m3 [expr {$xv - 0.4}] [expr {$ay + 2 * $py + $bot_h - 0.1}] \
                [expr {$xv + 0.4}] [expr {$ay + 3 * $py - $bot_h + 0.1}]
        v2 $xv $y_cs
    }
    hwire m2 [expr {$ax + 4 * $px + $via_bx - 0.2}] [expr {$x_sbot + 0.2}] $y_cs 0.4
    v2 $x_sbot $y_cs

    return [list $ring_w $ring_s $ring_e $ring_n]
}

# spine x centres, west: vgn, outp, vgp, outn; east: tpp, tpn, bpp, bpn
# The east spines keep metal4 and metal3 2.5 um apart, and the top-plate
# spines 2.7 um from the DAC gate drives at the end of the switch row. Side by
# side at 0.5 um, top and bottom spines added 2.5 fF to Cs1 on the p side and
# 5.1 fF on the n side, so Cs1/Ci1 read 0.25 % high and differed between sides.
set xs_vgn  2.0
set xs_outp 3.5
set xs_vgp  5.0
set xs_outn 6.455
set xs_tpp  174.2
set xs_tpn  175.25
set xs_bpp  178.35
set xs_bpn  179.25

set ring_p [unit_array $ax $ay_p vgp tpp outn bpp $xs_vgp $xs_outn $xs_tpp $xs_bpp]
set ring_n [unit_array $ax $ay_n vgn tpn outp bpn $xs_vgn $xs_outp $xs_tpn $xs_bpn]
set height [expr {[lindex $ring_n 3] + 0.5}]



# =============================================================================
# Switch row
# =============================================================================
# Both Cg sit west of their bottom-plate switches, so the tgp and tgn tracks
# end before the bgp and bgn drops and g gains no wiring capacitance.
# Every device has its guard ring. Source and drain leave sideways on metal1,
# gates leave through the lower poly contact, and each terminal drops to its
# metal2 track, or rises to the supply rails when it is vss or vdd.
#   name    model           source  gate    drain
set row {
    xm11b   pfet_01v8_lvt   outn    rstb    outp
    xm11a   nfet_01v8       outp    rst     outn
    xm10    nfet_01v8       vgp     rst     vgn
    xm10p   nfet_01v8       vcmi    rst     vgp
    xm10n   nfet_01v8       vgn     rst     vcmi
    xm2pr   nfet_01v8       vgn     rstb    spp
    xm2nr   nfet_01v8       spn     rstb    vgp
    xm16p   nfet_01v8       vgp     ph2     tgp
    xm16n   nfet_01v8       tgn     ph2     vgn
    xm9a    nfet_01v8       vss     rst     rstb
    xm9b    pfet_01v8       rstb    rst     vdd
    xm2p    nfet_01v8       spp     ph2     tpp
    xm2n    nfet_01v8       spn     ph2     tpn
    xm1p    nfet_01v8       tpp     ph1     vcmi
    xm1pr   nfet_01v8       vcmi    rst     tpp
    xm1n    nfet_01v8       tpn     ph1     vcmi
    xm1nr   nfet_01v8       vcmi    rst     tpn
    xm15p   nfet_01v8       vcmi    ph1     tgp
    xm15n   nfet_01v8       vcmi    ph1     tgn
    xcgp    cap             tgp     -       bgp
    xcgn    cap             tgn     -       bgn
    xm12p   nfet_01v8       bgp     ph1d    x2p
    xm13p   pfet_01v8_lvt   x2p     ph1db   bgp
    xm14a   nfet_01v8       bgp     ph2d    bgn
    xm14b   pfet_01v8_lvt   bgn     ph2db   bgp
    xm12n   nfet_01v8       bgn     ph1d    x2n
    xm13n   pfet_01v8_lvt   x2n     ph1db   bgn
    xm4p    nfet_01v8       vrefn   lp      bpp
    xm3p    pfet_01v8_lvt   bpp     rpb     vrefp
    xm3n    pfet_01v8_lvt   vrefp   rnb     bpn
    xm4n    nfet_01v8       bpn     ln      vrefn
    xm5b    nfet_01v8       vss     d       nd1
    xm5a    nfet_01v8       nd1     ph2d    rpb
    xm5c    pfet_01v8       rpb     ph2d    vdd
    xm5d    pfet_01v8       vdd     d       rpb
    xm7b    pfet_01v8       vdd     rpb     ln
    xm7a    nfet_01v8       ln      rpb     vss
    xm6b    nfet_01v8       vss     db      nd2
    xm6a    nfet_01v8       nd2     ph2d    rnb
    xm6c    pfet_01v8       rnb     ph2d    vdd
    xm6d    pfet_01v8       vdd     db      rnb
    xm8b    pfet_01v8       lp      rnb     vdd
    xm8a    nfet_01v8       vss     rnb     lp
}

# ring half-heights and rails
set tallest 0
foreach {name model s g d} $row {
    if {$model eq "cap"} continue
    lassign $size($name) w l
    set pad [expr {[string match p* $model] ? 0.32 : 0.275}]
    set ringy($name) [expr {$w / 2.0 + $pad + 0.595}]
    set tallest [expr {max($tallest, 2 * $ringy($name) + 0.18)}]
}
set y_vss [expr {$row_y + $tallest + 0.6}]
set y_vdd [expr {$y_vss + 1.0}]

proc terminal {net x y} {
    global pins y_vss y_vdd
    if {$net eq "vss" || $net eq "vdd"} {
        set yr [expr {$net eq "vss" ? $y_vss : $y_vdd}]
        vwire m1 $x $y [expr {$yr + 0.1}] 0.23
        v1 $x $yr
    } else {
        lappend pins($net) [list $x $y]
    }
}

set x $x_first
foreach {name model s g d} $row {
    if {$model eq "cap"} {
        set xc [expr {$x + 3.45}]
        set yc [expr {$row_y + 1.0}]
        place $mim_cg $xc $yc
        rect m4 [expr {$xc - 0.93}] [expr {$yc + 0.3}] [expr {$xc - 0.53}] [expr {$yc + 2.65}]
        rect m4 [expr {$xc - 3.35}] [expr {$yc + 2.15}] [expr {$xc - 0.53}] [expr {$yc + 2.65}]
        v3 [expr {$xc - 3.1}] [expr {$yc + 2.4}]
        v2 [expr {$xc - 3.1}] [expr {$yc + 2.4}]
        v1 [expr {$xc - 3.1}] [expr {$yc + 2.4}]
        terminal $s [expr {$xc - 3.1}] [expr {$yc + 2.4}]
        rect m3 [expr {$xc + 1.4}] [expr {$yc - 0.35}] [expr {$xc + 2.65}] [expr {$yc + 0.35}]
        v2 [expr {$xc + 2.3}] $yc
        v1 [expr {$xc + 2.3}] $yc
        terminal $d [expr {$xc + 2.3}] $yc
        set x [expr {$xc + 2.7 + 0.45}]
        continue
    }
    lassign $size($name) w l
    set pmos  [string match p* $model]
    set ringx [expr {$l / 2.0 + 0.8}]
    set hw    [expr {$ringx + ($pmos ? 0.75 : 0.55)}]
    set xc    [expr {$x + $hw}]
    set yc    [expr {$row_y + $ringy($name)}]
    set sx    [expr {$l / 2.0 + 0.145}]
    set a     [expr {$ringx + 0.4}]
    set gy    [expr {$yc - $w / 2.0 - ($pmos ? 0.32 : 0.275)}]
    set cell  [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l]
    place $cell $xc $yc

    # source, drain and gate
    hwire m1 [expr {$xc - $a - 0.115}] [expr {$xc - $sx + 0.115}] $yc 0.23
    hwire m1 [expr {$xc + $sx - 0.115}] [expr {$xc + $a + 0.115}] $yc 0.23
    terminal $s [expr {$xc - $a}] $yc
    terminal $d [expr {$xc + $a}] $yc
    terminal $g $xc $gy

    # the unused upper gate contact alone is below the metal1 area rule
    set gt [expr {2 * $yc - $gy}]
    rect m1 [expr {$xc - 0.145}] [expr {$gt - 0.115}] [expr {$xc + 0.145}] [expr {$gt + 0.25}]

    # guard ring to its rail
    set tx [expr {$xc + $ringx - 0.3}]
    set ty [expr {$yc + $ringy($name) - 0.085}]
    rect mcon [expr {$tx - 0.085}] [expr {$ty - 0.085}] [expr {$tx + 0.085}] [expr {$ty + 0.085}]
    rect m1 [expr {$tx - 0.145}] [expr {$ty - 0.115}] [expr {$tx + 0.145}] [expr {$ty + 0.115}]
    set yr [expr {$pmos ? $y_vdd : $y_vss}]
    vwire m1 $tx [expr {$ty - 0.115}] [expr {$yr + 0.1}] 0.29
    v1 $tx $yr

    set x [expr {$xc + $hw + 0.45}]
}
set x_last $x

# =============================================================================
# Metal2 tracks
# =============================================================================
# The abutment wires keep their places on the west edge. vdd below and the vss
# shield above fence the virtual grounds, and the clock tracks stay east of
# them, so no clock runs beside vgp or vgn. tpp and tpn, which join the
# virtual grounds in ph2, get vss tracks on both sides.
#   net     y       width
set tracks {
    vss     2.0     2.0
    ph1     5.0     0.5
    ph2     7.0     0.5
    vdd     10.0    2.0
    vcmi    11.7    0.3
    spn     12.4    0.3
    tpp     13.1    0.3
    vgp     14.0    0.5
    tpn     14.5    0.3
    bgp     15.9    0.3
    vrefn   15.9    0.3
    vgn     16.0    0.5
    x2p     16.6    0.3
    vrefp   16.6    0.3
    spp     17.3    0.3
    x2n     17.3    0.3
    bpp     17.3    0.3
    ph1d    18.0    0.3
    d       18.0    0.3
    ph1db   18.7    0.3
    db      18.7    0.3
    ph2d    19.4    0.3
    ph2db   20.1    0.3
    nd1     20.1    0.3
    nd2     20.1    0.3
    rpb     20.8    0.3
    rnb     21.5    0.3
    outp    22.0    1.0
    lp      22.2    0.3
    ln      22.9    0.3
    bpn     23.6    0.3
    bgn     24.3    0.3
    outn    25.0    1.0
    rstb    26.3    0.3
    rst     27.0    0.3
    tgp     27.7    0.3
    tgn     28.4    0.3
}

set shields {13.8 15.2}
set x_shields 41.5

# ports on the south edge, each on a metal3 stub up to its track
set south {rst vcmi ph1d x2p ph1db ph2d ph2db x2n vrefn vrefp d db}

# spines of the arrays: net, layer, x, top end, width
set spines [list \
    vgp  m4 $xs_vgp  [expr {$ay_p + 4.5 * $py}]     1.0 \
    outn m3 $xs_outn [expr {$ay_p + 4 * $py}]       1.0 \
    vgn  m4 $xs_vgn  [expr {$ay_n + 4.5 * $py}]     1.0 \
    outp m3 $xs_outp [expr {$ay_n + 4 * $py}]       1.0 \
    tpp  m4 $xs_tpp  [expr {$ay_p + 2.5 * $py}]     0.6 \
    bpp  m3 $xs_bpp  [expr {$ay_p + 2.5 * $py + 0.3}] 0.6 \
    tpn  m4 $xs_tpn  [expr {$ay_n + 2.5 * $py}]     0.6 \
    bpn  m3 $xs_bpn  [expr {$ay_n + 2.5 * $py + 0.3}] 0.6]

set x_vss   180.2
set x_vdd   181.6
set x_shield 33.5

foreach {net y w} $tracks {
    set track($net) $y
    set twidth($net) $w
}

# drops from the terminals
foreach net [array names pins] {
    foreach p $pins($net) {
        lassign $p x y
        vwire m1 $x $y [expr {$track($net) - 0.16}] 0.23
        v1 $x $track($net)
        lappend span($net) $x
    }
}

foreach net $south {
    set xp [expr {[tcl::mathfunc::min {*}$span($net)] - 0.5}]
    vwire m3 $xp 0 [expr {$track($net) + 0.25}] 0.3
    v2 $xp $track($net)
    tag $net m3 [expr {$xp - 0.15}] 0 [expr {$xp + 0.15}] 0.3
    lappend span($net) $xp
}

foreach {net layer xs ytop spine_width} $spines {
    vwire $layer $xs $track($net) $ytop $spine_width
    if {$layer eq "m4"} {v3 $xs $track($net)}
    v2 $xs $track($net)
    lappend span($net) $xs
}

foreach net {vss ph1 ph2 vdd vgp vgn outp outn} {lappend span($net) 0}
foreach net {bpp bpn} {lappend span($net) $width}
lappend span(vss) [expr {$x_vss + 0.3}]
lappend span(vdd) [expr {$x_vdd + 0.3}]

foreach {net y w} $tracks {
    set x1 [tcl::mathfunc::min {*}$span($net)]
    set x2 [tcl::mathfunc::max {*}$span($net)]
    if {$x1 > 0} {set x1 [expr {$x1 - 0.16}]}
    if {$x2 < $width} {set x2 [expr {$x2 + 0.16}]}
    hwire m2 $x1 $x2 $y $w
    set tspan($net) [list $x1 $x2]
}

# tracks sharing a height must not meet
foreach {net y w} $tracks {
    foreach {other y2 w2} $tracks {
        if {$other eq $net || abs($y - $y2) >= ($w + $w2) / 2.0 + 0.3} continue
        lassign $tspan($net) a1 a2
        lassign $tspan($other) b1 b2
        if {$a1 < $b2 + 0.5 && $b1 < $a2 + 0.5} {
            error "tracks $net and $other overlap"
        }
    }
}

# =============================================================================
# Supplies
# =============================================================================
hwire m2 [expr {$x_first - 0.5}] [expr {$x_vss + 0.3}] $y_vss 0.6
hwire m2 [expr {$x_first - 0.5}] [expr {$x_vdd + 0.3}] $y_vdd 0.6
vwire m3 $x_vss $track(vss) $y_vss 0.6
vwire m3 $x_vdd $track(vdd) $y_vdd 0.6
foreach x [list $x_vss $x_vdd] net {vss vdd} {
    v2 $x $track($net)
}
v2 $x_vss $y_vss
v2 $x_vdd $y_vdd

foreach y $shields {
    hwire m2 $x_shields [expr {$x_vss + 0.3}] $y 0.3
    v2 $x_vss $y
}

# rail to the dummy ring
foreach x {20 60 100 140} {
    vwire m3 $x [expr {$y_vss - 0.25}] [expr {[lindex $ring_p 1] + 1}] 0.6
    v2 $x $y_vss
}

# abutment shield, tied to the vss wire
hwire m2 0 $x_shield 19.0 1.0
vwire m1 1.0 2.0 19.0 0.3
v1 1.0 2.0
v1 1.0 19.0

# =============================================================================
# Labels
# =============================================================================
foreach {net y w} {vss 2.0 2.0 ph1 5.0 0.5 ph2 7.0 0.5 vdd 10.0 2.0 vgp 14.0 0.5
                   vgn 16.0 0.5 vss 19.0 1.0 outp 22.0 1.0 outn 25.0 1.0} {
    tag $net m2 0 [expr {$y - $w / 2.0}] 0.4 [expr {$y + $w / 2.0}]
}
foreach net {bpp bpn} {
    tag $net m2 [expr {$width - 0.4}] [expr {$track($net) - 0.15}] $width [expr {$track($net) + 0.15}]
}
foreach net {tpp tpn spp spn rpb rnb lp ln rstb tgp tgn bgp bgn} {
    set x1 [lindex $tspan($net) 0]
    tag $net m2 $x1 [expr {$track($net) - 0.15}] [expr {$x1 + 0.4}] [expr {$track($net) + 0.15}]
}

gds write build/layout/integ1_sc.gds
quit -noprompt
