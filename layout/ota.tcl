# =============================================================================
# ota.tcl        layout of the two-stage class-AB OTA with SC CMFB
# =============================================================================

# The generators name their cells from a random hash, so the seed is fixed to
# keep the cell names the same from one build to the next.
random seed 20261223
set root [pwd]
set gds  $root/build/layout/ota.gds
file mkdir [file dirname $gds]

# -----------------------------------------------------------------------------
# Drawing helpers, micrometres
# -----------------------------------------------------------------------------
proc u {v} { return [format "%.3fum" [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
               [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc square {layer x y a} { rect $layer [expr {$x - $a / 2.0}] [expr {$y - $a / 2.0}] [expr {$x + $a / 2.0}] [expr {$y + $a / 2.0}] }

proc mcon {x y} {
    square li $x $y 0.17
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    square mcon $x $y 0.17
}
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}
proc via2 {x y} {
    square m2 $x $y 0.37
    square m3 $x $y 0.38
    square via2 $x $y 0.28
}
proc via3 {x y} {
    square m3 $x $y 0.38
    square m4 $x $y 0.38
    square via3 $x $y 0.32
}
proc via12 {x y} { via1 $x $y; via2 $x $y }

# Tap strip along x: diffusion, contacts, local interconnect and metal1
proc tap {kind x1 x2 y} {
    if {$kind == "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    hwire $diff $x1 $x2 $y 0.41
    hwire li $x1 $x2 $y 0.17
    hwire $cont [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] $y 0.17
    hwire mcon [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $y 0.17
}
# Tap strip along y
proc vtap {kind x y1 y2} {
    if {$kind == "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    vwire $diff $x $y1 $y2 0.41
    vwire li $x $y1 $y2 0.17
    vwire $cont $x [expr {$y1 + 0.12}] [expr {$y2 - 0.12}] 0.17
    vwire mcon $x [expr {$y1 + 0.2}] [expr {$y2 - 0.2}] 0.17
    vwire m1 $x $y1 $y2 0.47
}

# -----------------------------------------------------------------------------
# Device cells from the kit's generators, placed by the centre of the gate
# -----------------------------------------------------------------------------
# A generator centres its cell on the bounding box, which moves the gate when
# the poly contact is on one side only, so the gate is found in each new cell.
set cells [dict create]
proc device {type x y params} {
    global cells
    set key "$type $params"
    if {![dict exists $cells $key]} {
        set p [dict merge [sky130::${type}_defaults] [dict create guard 0 viagate 0] $params]
        set name [magic::gencell_makecell sky130::$type {*}$p]
        set scale [cif scale out]
        load $name
        box values -100000 -100000 100000 100000
        select clear
        select area [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_lvt pfetlvt} [string range $type 14 end]]
        set b [select bbox]
        select clear
        set dx [expr {([lindex $b 0] + [lindex $b 2]) * $scale / 2.0}]
        set dy [expr {([lindex $b 1] + [lindex $b 3]) * $scale / 2.0}]
        load ota
        dict set cells $key [list $name $dx $dy]
    }
    lassign [dict get $cells $key] name dx dy
    box values 0 0 0 0
    getcell $name child 0 0 parent [u [expr {$x - $dx}]] [u [expr {$y - $dy}]]
}
proc passive {type x y params {orient 0}} {
    global cells
    set key "$type $params"
    if {![dict exists $cells $key]} {
        set p [dict merge [sky130::${type}_defaults] $params]
        dict set cells $key [list [magic::gencell_makecell sky130::$type {*}$p] 0 0]
        load ota
    }
    set name [lindex [dict get $cells $key] 0]
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent [u $x] [u $y]
}

# One row of single-finger devices sharing diffusion; strip k sits at
# x0 + k * (l + 0.29) and finger k between strips k and k + 1.
proc pitch {l} { return [expr {$l + 0.29}] }
proc strip {x0 l k} { return [expr {$x0 + $k * [pitch $l]}] }
proc finger {x0 l k} { return [expr {$x0 + ($k + 0.5) * [pitch $l]}] }
proc row {type x0 y w l sides {extra {}}} {
    set k 0
    foreach side $sides {
        set p [dict create w $w l $l topc [expr {$side == "t"}] botc [expr {$side == "b"}]]
        device $type [finger $x0 $l $k] $y [dict merge $p $extra]
        incr k
    }
}

# Label on metal, port or inner net
proc pin {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}
proc tag {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

load ota -silent
box values 0 0 0 0

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Bands from the bottom: switches and output stage (T), loads and input pair
# (P), PMOS mirror (M), then the capacitors. The p half lies west of the axis
# xc and the n half east of it. The abutment pins are metal2 wires that end
# at x = width, and nothing else comes within 0.5 um of that edge.
set xc    29.6
set width 62.8

# band T: rows, tracks and rails
set yrail0 0.375 ;# vss rail centre
set yl1 1.11 ; set yl2 1.69 ; set yl3 2.27 ; set yl4 2.85
set yn   3.3   ;# bottom of the NMOS diffusions
set yph1 5.0 ; set yph1b 5.71 ; set yph2b 6.29 ; set yph2 7.0
set yp   7.6   ;# bottom of the PMOS diffusions
set yu1 8.61 ; set yu2 9.19 ; set yu3 9.77 ; set yu4 10.35
set yvdd 11.2  ;# vdd rail centre
set yx   12.2  ;# outp crossing on metal4

# transmission-gate columns, p half then n half
set tgp {3.3 5.5 7.7 9.9 12.1}
set tgn {55.9 53.7 51.5 49.3 47.1}

# output stage columns
set xop 15.9
set xon [expr {2 * $xc - $xop}]

# band P
set xl0 1.845  ;# first strip of the load rows
set yla 14.6 ; set ylb 15.18 ; set ylc 15.76 ; set yla2 20.8 ; set ylb2 21.38
set xp0 30.235 ;# first strip of the input pair
set ytail 19.8

# band M
set xm0 2.12   ;# first strip of mirror row 2
set ymt 30.36 ; set ymn 30.94 ; set ymr 31.52

# vertical metal3 trunks
set t_ibias   1.0
set t_outp    2.2
set t_screen  3.15
set t_gatep   6.0
set t_s1p     15.405
set t_refoutp 19.8
set t_nbias   21.31
set t_refctlp 24.5
set t_strap   26.3
set t_millerp 28.8
set t_cmctrl  $xc
set t_millern [expr {2 * $xc - $t_millerp}]
set t_tail1   33.0
set t_refctln [expr {2 * $xc - $t_refctlp}]
set t_cmref   37.89
set t_refoutn [expr {2 * $xc - $t_refoutp}]
set t_s1n     [expr {2 * $xc - $t_s1p}]
set t_gaten   [expr {2 * $xc - $t_gatep}]
set t_tail2   54.3
set t_outn    [expr {2 * $xc - $t_outp}]
set t_vdd     58.2
set x_vss     59.8   ;# metal1 spine of the pin zone
set p_inn     60.6
set p_outp    61.3
set p_outn    62.0

# =============================================================================
# Band T: switches, output stage, CMFB mirror
# =============================================================================

# -----------------------------------------------------------------------------
# Rails and buses
# -----------------------------------------------------------------------------
rect m1 0 0 60.1 0.75
tap p 0.9 58.9 $yrail0
vwire m1 0.3 0 18.6 0.6
vwire m1 $x_vss 0 19.5 0.6

hwire m1 1.9 59.1 $yvdd 0.6
rect nwell 2.4 7.0 18.0 11.7
rect nwell [expr {2 * $xc - 18.0}] 7.0 [expr {2 * $xc - 2.4}] 11.7
tap n 2.6 17.8 $yvdd
tap n [expr {2 * $xc - 17.8}] [expr {2 * $xc - 2.6}] $yvdd

hwire m2 2.4 $width $yph1 0.5
hwire m2 2.4 $width $yph2 0.5
hwire m2 0 57.1 $yph1b 0.32
hwire m2 0 57.1 $yph2b 0.32

# -----------------------------------------------------------------------------
# Transmission gates
# -----------------------------------------------------------------------------
# Each column holds an nfet below a pfet, joined by a metal1 strap on either
# side. Gates leave sideways in local interconnect, so the straps stay straight.
proc tgate {xt nclk pclk} {
    global yn yp yph1 yph2 yph1b yph2b
    device sky130_fd_pr__nfet_01v8 $xt [expr {$yn + 0.21}] {w 0.42 l 0.15 topc 1 botc 0}
    device sky130_fd_pr__pfet_01v8_lvt $xt [expr {$yp + 0.21}] {w 0.42 l 0.35 topc 0 botc 1}
    foreach s {-1 1} {
        rect m1 [expr {$xt + $s * 0.105}] $yn [expr {$xt + $s * 0.435}] [expr {$yp + 0.42}]
    }
    set yg [expr {$yn + 0.42 + 0.275}]
    rect li [expr {$xt - 0.85}] [expr {$yg - 0.085}] [expr {$xt - 0.1}] [expr {$yg + 0.085}]
    mcon [expr {$xt - 0.75}] $yg
    set yb [expr {$nclk == 1 ? $yph1 : $yph2}]
    vwire m1 [expr {$xt - 0.75}] [expr {$yg - 0.1}] [expr {$yb + 0.1}] 0.23
    via1 [expr {$xt - 0.75}] $yb
    set yg [expr {$yp - 0.32}]
    rect li [expr {$xt + 0.1}] [expr {$yg - 0.085}] [expr {$xt + 1.0}] [expr {$yg + 0.085}]
    mcon [expr {$xt + 0.9}] $yg
    set yb [expr {$pclk == 1 ? $yph1b : $yph2b}]
    vwire m1 [expr {$xt + 0.9}] [expr {$yb - 0.1}] [expr {$yg + 0.1}] 0.23
    via1 [expr {$xt + 0.9}] $yb
}
# strap side s (-1 west, 1 east) down to a lower track or up to an upper one
proc tgdown {xt s y} {
    global yn
    vwire m1 [expr {$xt + $s * 0.27}] [expr {$y - 0.16}] [expr {$yn + 0.1}] 0.33
    via1 [expr {$xt + $s * 0.27}] $y
}
proc tgup {xt s y} {
    global yp
    vwire m1 [expr {$xt + $s * 0.27}] [expr {$yp + 0.3}] [expr {$y + 0.16}] 0.33
    via1 [expr {$xt + $s * 0.27}] $y
}
# bridge between the east strap of column a and the west strap of column b
proc tgbridge {xa xb} {
    global yn
    set x1 [expr {min($xa, $xb) + 0.105}]
    set x2 [expr {max($xa, $xb) - 0.105}]
    rect m1 $x1 2.6 $x2 [expr {$yn + 0.1}]
    return [expr {($xa + $xb) / 2.0}]
}

foreach xt $tgp clk {1 1 2 1 2} { tgate $xt $clk $clk }
foreach xt $tgn clk {1 1 2 1 2} { tgate $xt $clk $clk }

lassign $tgp c1 c2 c3 c4 c5
tgdown $c1 -1 $yl1            ;# ibias
tgup   $c1  1 $yu4            ;# gatep
tgup   $c2 -1 $yu2            ;# cmref
set xb [tgbridge $c2 $c3]     ;# refctlp
vwire m1 $xb [expr {$yl3 - 0.16}] 2.9 0.26
via1 $xb $yl3
hwire m2 [expr {$xb - 0.16}] [expr {$t_refctlp + 0.19}] $yl3 0.32
tgup   $c3  1 $yu3            ;# cmctrl
tgdown $c4 -1 $yl2            ;# vcm
set xb [tgbridge $c4 $c5]     ;# refoutp
via1 $xb $yl4
hwire m2 [expr {$xb - 0.16}] [expr {$t_refoutp + 0.19}] $yl4 0.32
tgup   $c5  1 $yu1            ;# outp

lassign $tgn c1 c2 c3 c4 c5
tgdown $c1  1 $yl1            ;# ibias
tgup   $c1 -1 $yu4            ;# gaten
tgup   $c2  1 $yu2            ;# cmref
set xb [tgbridge $c3 $c2]     ;# refctln
vwire m1 $xb [expr {$yl3 - 0.16}] 2.9 0.26
via1 $xb $yl3
hwire m2 [expr {$t_refctln - 0.19}] [expr {$xb + 0.16}] $yl3 0.32
tgup   $c3 -1 $yu3            ;# cmctrl
tgdown $c4  1 $yl2            ;# vcm
set xb [tgbridge $c5 $c4]     ;# refoutn
via1 $xb $yl4
hwire m2 [expr {$t_refoutn - 0.19}] [expr {$xb + 0.16}] $yl4 0.32
tgup   $c5 -1 $yu1            ;# outn

hwire m2 0 [expr {[lindex $tgn 0] + 0.43}] $yl1 0.32
hwire m2 0 [expr {[lindex $tgn 3] + 0.43}] $yl2 0.32
hwire m2 [expr {[lindex $tgp 1] - 0.43}] [expr {[lindex $tgn 1] + 0.43}] $yu2 0.32
hwire m2 [expr {[lindex $tgp 2] + 0.11}] [expr {[lindex $tgn 2] - 0.11}] $yu3 0.32

# -----------------------------------------------------------------------------
# Output stage
# -----------------------------------------------------------------------------
# Four fingers a device, sources outside, drains shared; the NMOS drains climb
# across the clock buses to the PMOS drains above.
foreach x0 [list $xon $xop] {
    set sx [expr {$x0 - 1.98}]
    row sky130_fd_pr__nfet_01v8_lvt $sx [expr {$yn + 1.125}] 2.25 0.7 {b b b b}
    set px [expr {$x0 - 1.58}]
    row sky130_fd_pr__pfet_01v8 $px [expr {$yp + 1.25}] 2.5 0.5 {t t t t}
    foreach k {0 2 4} {
        vwire m1 [strip $sx 0.7 $k] $yrail0 [expr {$yn + 0.1}] 0.23
        vwire m1 [strip $px 0.5 $k] [expr {$yp + 2.4}] $yvdd 0.23
    }
    foreach k {1 3} {
        set xa [strip $sx 0.7 $k]
        set xb [strip $px 0.5 $k]
        vwire m1 $xa [expr {$yn + 2.2}] 7.75 0.23
        rect m1 [expr {min($xa, $xb) - 0.115}] 7.3 [expr {max($xa, $xb) + 0.115}] 7.75
    }
    set yg [expr {$yn - 0.275}]
    rect li [expr {[finger $sx 0.7 0] - 0.35}] [expr {$yg - 0.085}] [expr {[finger $sx 0.7 3] + 0.35}] [expr {$yg + 0.085}]
    set xg [finger $sx 0.7 [expr {$x0 < $xc ? 1 : 2}]]
    mcon $xg $yg
    vwire m1 $xg [expr {$yg - 0.1}] [expr {$yn + 0.66}] 0.23
    via12 $xg [expr {$yn + 0.5}]
    set yg [expr {$yp + 2.5 + 0.32}]
    rect li [expr {[finger $px 0.5 0] - 0.25}] [expr {$yg - 0.085}] [expr {[finger $px 0.5 3] + 0.25}] [expr {$yg + 0.085}]
    set xg [finger $px 0.5 [expr {$x0 < $xc ? 1 : 2}]]
    mcon $xg $yg
    via1 $xg $yu4
}
via1 [strip [expr {$xop - 1.58}] 0.5 1] $yu1
via1 [strip [expr {$xop - 1.58}] 0.5 3] $yu1
via1 [strip [expr {$xon - 1.58}] 0.5 1] $yu1
via1 [strip [expr {$xon - 1.58}] 0.5 3] $yu1
hwire m2 [expr {[lindex $tgp 0] + 0.11}] [expr {[finger [expr {$xop - 1.58}] 0.5 1] + 0.16}] $yu4 0.32
hwire m2 [expr {[finger [expr {$xon - 1.58}] 0.5 2] - 0.16}] [expr {[lindex $tgn 0] - 0.11}] $yu4 0.32
hwire m2 [expr {$t_outp - 0.19}] [expr {[strip [expr {$xop - 1.58}] 0.5 3] + 0.16}] $yu1 0.32
hwire m2 [expr {[strip [expr {$xon - 1.58}] 0.5 1] - 0.16}] [expr {$p_outn + 0.19}] $yu1 0.32

# -----------------------------------------------------------------------------
# CMFB mirror, xmcm and its replica xmcrd
# -----------------------------------------------------------------------------
set cx [expr {$xc - 8.29}]
row sky130_fd_pr__nfet_01v8 $cx [expr {$yn + 0.5}] 1 8 {t t}
vwire m1 $xc $yrail0 [expr {$yn + 0.1}] 0.23
set yg [expr {$yn + 1 + 0.275}]
rect li [expr {[finger $cx 8 1] - 4}] [expr {$yg - 0.085}] [expr {$xc + 8.29 + 0.17}] [expr {$yg + 0.085}]
mcon [expr {$xc + 8.29}] $yg
vwire m1 [expr {$xc + 8.29}] [expr {$yn + 0.9}] [expr {$yu2 + 0.16}] 0.23
via12 [expr {$xc + 8.29}] $yu2
vwire m1 $cx [expr {$yn + 0.9}] 8.16 0.23
via12 $cx 8.0
mcon [finger $cx 8 0] $yg
vwire m1 [finger $cx 8 0] $yg [expr {$yu3 + 0.16}] 0.23
via1 [finger $cx 8 0] $yu3

# =============================================================================
# Band P: loads and input pair
# =============================================================================

# -----------------------------------------------------------------------------
# First-stage loads, a 3 x 3 common-centroid grid of finger pairs
# -----------------------------------------------------------------------------
# P and N pairs take the corners and edges, the diode pair the centre.
set nl sky130_fd_pr__nfet_01v8
tap p 0.8 27.9 12.2
rect m1 0 11.9 28.0 12.5
tap p 0.8 27.9 18.3
rect m1 0 18.0 28.0 18.6
row $nl $xl0 13.4 1 4 {t t t t t t}
row $nl $xl0 17.075 1 4 {b b b b b b}
row $nl $xl0 19.5 1 4 {t t t t t t}
foreach k {0 2 4 6} {
    set x [strip $xl0 4 $k]
    vwire m1 $x 12.2 13.0 0.23
    vwire m1 $x 17.5 19.1 0.23
}
foreach {k y} [list 1 $yla 3 $ylb 5 $yla] {
    set x [strip $xl0 4 $k]
    vwire m1 $x 13.8 [expr {$y + 0.16}] 0.23
    via1 $x $y
}
foreach {k y} [list 1 $ylb 3 $ylc 5 $ylb] {
    set x [strip $xl0 4 $k]
    vwire m1 $x [expr {$y - 0.16}] 16.7 0.23
    via1 $x $y
}
foreach {k y} [list 1 $yla2 3 $ylb2 5 $yla2] {
    set x [strip $xl0 4 $k]
    vwire m1 $x 19.9 [expr {$y + 0.16}] 0.23
    via1 $x $y
}
foreach y {14.175 16.3 20.275} {
    hwire li [expr {$xl0 + 0.145}] [expr {[strip $xl0 4 6] - 0.145}] $y 0.17
}
foreach k {2 3} {
    set x [finger $xl0 4 $k]
    mcon $x 14.175
    mcon $x 16.3
    vwire m1 $x 14.175 16.3 0.23
    via1 $x $ylc
}
mcon $t_nbias 20.275
via12 $t_nbias 20.275
hwire m2 5.9 54.3 $yla 0.32
hwire m2 5.9 51.3 $ylb 0.32
hwire m2 12.3 [expr {$t_nbias + 0.19}] $ylc 0.32
hwire m2 5.9 23.6 $yla2 0.32
hwire m2 14.4 [expr {$t_strap + 0.19}] $ylb2 0.32
vwire m3 $t_strap $ylb $ylb2 0.4
via2 $t_strap $ylb
via2 $t_strap $ylb2

# -----------------------------------------------------------------------------
# Input pair, ABBA ABBA with a dummy at either end
# -----------------------------------------------------------------------------
# A (inp) fingers are contacted from below and B (inn) from above, so each
# gate bar crosses only its own fingers.
set pl sky130_fd_pr__pfet_01v8_lvt
set sides {t}
foreach unit {A B B A A B B A} { lappend sides {*}[expr {$unit == "A" ? {b b} : {t t}}] }
lappend sides t
row $pl $xp0 18.82 9 1.2 $sides {viagate 100}
rect nwell 29.2 13.5 58.1 24.8
vtap n 29.585 14.32 24.51
vtap n 57.705 14.32 24.51
tap n 29.38 57.91 24.305
rect m1 29.35 24.05 57.94 24.56
set xa1 [expr {[finger $xp0 1.2 1] - 0.58}]
set xb1 [expr {[finger $xp0 1.2 3] - 0.58}]
hwire m1 $xa1 57.13 14.0 0.23
hwire m1 $xb1 55.13 23.64 0.23
rect m1 [expr {$xp0 - 0.115}] 23.2 [expr {$xp0 + 0.37}] 23.755
rect m1 [expr {[strip $xp0 1.2 18] - 0.37}] 23.2 [expr {[strip $xp0 1.2 18] + 0.115}] 23.755
foreach k {2 8 10 16} { via1 [strip $xp0 1.2 $k] $yla }
foreach k {4 6 12 14} { via1 [strip $xp0 1.2 $k] $ylb }
foreach k {0 1 3 5 7 9 11 13 15 17 18} {
    set x [strip $xp0 1.2 $k]
    rect m1 [expr {$x - 0.13}] 18.6 [expr {$x + 0.13}] 21.0
    rect via1 [expr {$x - 0.13}] 18.7 [expr {$x + 0.13}] 20.9
}
foreach x {29.585 57.705} { rect via1 [expr {$x - 0.13}] 18.7 [expr {$x + 0.13}] 20.9 }
rect m2 29.35 18.5 57.94 21.1
via1 57.0 14.0
hwire m2 56.84 $width 14.0 0.5
via1 55.0 23.64
hwire m2 54.84 [expr {$p_inn + 0.19}] 23.64 0.32

# =============================================================================
# Band M: PMOS reference, tail and bias mirror
# =============================================================================
# Row 1: n | T T T T R N T T T T | c, row 2: T T T T R N R T T T T between
# dummies, all fingers 2 um wide.
set mp sky130_fd_pr__pfet_01v8
rect nwell 1.7 26.3 57.5 35.5
tap n 2.0 57.2 26.9
rect m1 1.9 26.6 58.4 27.2
tap n 2.0 57.2 35.0
rect m1 1.9 34.7 58.4 35.3
set xm1 [strip $xm0 2 1]
row $mp $xm1 28.6 2 2 [lrepeat 22 t]
set s [list b]
foreach k [lrepeat 22 b] { lappend s $k }
lappend s b
row $mp $xm0 33.32 2 2 $s

set row1 {0 n 2 t 4 t 6 t 8 t 10 r 12 n 14 t 16 t 18 t 20 t 22 c}
set row2 {2 t 4 t 6 t 8 t 10 r 12 n 14 r 16 t 18 t 20 t 22 t}
set yof [dict create t $ymt n $ymn c $ymr]
for {set k 1} {$k < 23} {incr k 2} { vwire m1 [strip $xm1 2 $k] 26.9 27.7 0.23 }
foreach k {0 1 3 5 7 9 11 13 15 17 19 21 23 24} { vwire m1 [strip $xm0 2 $k] 34.2 35.0 0.23 }
foreach {k n} $row1 {
    set x [strip $xm1 2 $k]
    if {$n == "r"} {
        vwire m1 $x 29.5 29.92 0.23
        mcon $x 29.92
    } else {
        set y [dict get $yof $n]
        vwire m1 $x 29.5 [expr {$y + 0.16}] 0.23
        via1 $x $y
    }
}
foreach {k n} $row2 {
    set x [strip $xm0 2 $k]
    if {$n == "r"} {
        vwire m1 $x 32.0 32.42 0.23
        mcon $x 32.0
    } else {
        set y [dict get $yof $n]
        vwire m1 $x [expr {$y - 0.16}] 32.42 0.23
        via1 $x $y
    }
}
hwire li 3.7 [expr {[strip $xm1 2 22] - 0.145}] 29.92 0.17
hwire li [expr {[strip $xm0 2 1] + 0.145}] [expr {[strip $xm0 2 23] - 0.145}] 32.0 0.17
foreach {xs xd} [list [strip $xm0 2 0] [expr {[strip $xm0 2 0] + 0.5}] [strip $xm0 2 24] [expr {[strip $xm0 2 24] - 0.5}]] {
    mcon $xd 32.0
    rect m1 [expr {min($xs, $xd) - 0.115}] 31.855 [expr {max($xs, $xd) + 0.115}] 32.145
    vwire m1 $xs 31.855 32.42 0.23
}
mcon 3.9 29.92
via1 3.9 29.92
hwire m2 [expr {$t_ibias - 0.19}] 4.06 29.92 0.26
mcon 4.9 32.0
via1 4.9 32.0
hwire m2 [expr {$t_ibias - 0.19}] 5.06 32.0 0.26
hwire m2 2.0 57.2 $ymt 0.32
hwire m2 2.0 57.2 $ymn 0.32
hwire m2 2.0 57.2 $ymr 0.32

# =============================================================================
# Capacitors and Miller resistors
# =============================================================================
# Each p-half capacitor is the mirror image of its n-half twin, with the
# bottom-plate contact strip facing outward.
set mim sky130_fd_pr__cap_mim_m3_1
foreach {s o} [list -1 h 1 0] {
    set x [expr {$xc + $s * ($xc - 15.84)}]
    passive $mim $x 63.3 {w 21.06 l 21.06} $o
    set x [expr {$xc + $s * ($xc - 10.535)}]
    passive $mim $x 43.715 {w 11.03 l 11.03} $o
    set x [expr {$xc + $s * ($xc - 22.91)}]
    passive $mim $x 48.41 {w 6.92 l 6.92} $o
    set x [expr {$xc + $s * ($xc - 23.945)}]
    passive $mim $x 40.625 {w 4.85 l 4.85} $o
    rect m3 [expr {$xc + $s * 2.3}] 52.0 [expr {$xc + $s * 11.08}] 52.6
}
set rp sky130_fd_pr__res_high_po_0p35
passive $rp 21.56 36.3 {l 8 guard 0} 90
passive $rp [expr {2 * $xc - 21.56}] 36.3 {l 8 guard 0} 90

# =============================================================================
# Trunks between the bands
# =============================================================================

# ibias
vwire m3 $t_ibias $yl1 32.0 0.4
via2 $t_ibias $yl1
via2 $t_ibias 29.92
via2 $t_ibias 32.0

# outputs, to the Miller capacitor plates and the pins
foreach {t ytrack s} [list $t_outp $yu1 -1 $t_outn $yu1 1] {
    vwire m3 $t $ytrack 53.4 0.4
    via2 $t $ytrack
    rect m3 [expr {min($t, $xc + $s * 25.0)}] 53.0 [expr {max($t, $xc + $s * 25.0)}] 53.4
}

# outp crosses to its pin on metal4 above band T. On metal2 beside the cmref
# track it put 4.7 fF from outp alone onto the CMFB reference, which took the
# int1_settle step error at tt from 0.05 to 0.13 %.
via3 $t_outp $yx
hwire m4 [expr {$t_outp - 0.2}] [expr {$p_outp + 0.2}] $yx 0.4
via3 $p_outp $yx
vwire m3 $p_outp $yx 22.0 0.4
via2 $p_outp 22.0
hwire m2 [expr {$p_outp - 0.19}] $width 22.0 1.0
vwire m3 $p_outn $yu1 25.0 0.4
via2 $p_outn $yu1
via2 $p_outn 25.0
hwire m2 [expr {$p_outn - 0.19}] $width 25.0 1.0

# gatep, gaten to the Cb bottom plates
foreach t [list $t_gatep $t_gaten] {
    vwire m3 $t $yu4 38.2 0.4
    via2 $t $yu4
}

# A grounded metal3 screen runs between each output trunk and the gate
# trunk and Cb plate beside it, then between Cb and Cc. Charge coupled from
# the output onto the floating gatep node in ph2 would cost about 1 dB of gain.
foreach s {-1 1} {
    set x [expr {$xc + $s * ($xc - $t_screen)}]
    vwire m3 $x $yvdd 51.2 0.4
    foreach y [list $yvdd 26.9 35.0] { via12 $x $y }
    rect m3 $x 50.8 [expr {$xc + $s * ($xc - 17.8)}] 51.2
}

# stage1p, stage1n: output gates, loads, pair, Rc and Cb top plates
foreach {t y xr} [list $t_s1p $yla 15.7 $t_s1n $ylb [expr {2 * $xc - 15.7}]] {
    vwire m3 $t [expr {$yn + 0.5}] 36.3 0.4
    via2 $t $y
    via2 $t 36.3
    via3 $t 36.3
    vwire m4 $t 36.3 38.7 0.4
    via1 $xr 36.3
    hwire m2 [expr {min($t, $xr)}] [expr {max($t, $xr)}] 36.3 0.26
}
via2 $t_s1p $yla2

# Miller nodes from Rc to the Cc top plates
foreach {t xr s} [list $t_millerp 27.4 -1 $t_millern [expr {2 * $xc - 27.4}] 1] {
    via1 $xr 36.3
    hwire m2 [expr {min($t, $xr)}] [expr {max($t, $xr)}] 36.3 0.26
    via2 $t 36.3
    vwire m3 $t 36.3 62.0 0.4
    via3 $t 62.0
    hwire m4 [expr {min($t, $xc + $s * 2.8)}] [expr {max($t, $xc + $s * 2.8)}] 62.0 0.4
}

# Cr plates
foreach {tb tt yb yt s} [list $t_refoutp $t_refctlp $yl4 $yl3 -1 $t_refoutn $t_refctln $yl4 $yl3 1] {
    vwire m3 $tb $yb 38.4 0.4
    via2 $tb $yb
    rect m3 [expr {min($tb, $xc + $s * 8.6)}] 38.0 [expr {max($tb, $xc + $s * 8.6)}] 38.4
    vwire m3 $tt $yt 36.3 0.4
    via2 $tt $yt
    via3 $tt 36.3
    vwire m4 $tt 36.3 38.7 0.4
}

# cmctrl to both Cs top plates
vwire m3 $t_cmctrl $yu3 48.0 0.4
via2 $t_cmctrl $yu3
via3 $t_cmctrl 48.0
rect m4 [expr {$xc - 2.8}] 46.5 [expr {$xc + 2.8}] 49.5

# nbias, cmref and tail into the mirror
vwire m3 $t_nbias 8.0 $ymn 0.4
via2 $t_nbias $ylc
via2 $t_nbias $ymn
vwire m3 $t_cmref $yu2 $ymr 0.4
via2 $t_cmref $yu2
via2 $t_cmref $ymr
foreach t [list $t_tail1 $t_tail2] {
    vwire m3 $t $ytail $ymt 0.4
    via2 $t $ytail
    via2 $t $ymt
}

# vdd from band T to the mirror rails and the pin
vwire m3 $t_vdd $yvdd 35.0 0.4
foreach y [list $yvdd 26.9 35.0] { via12 $t_vdd $y }
rect m1 58.7 9.5 59.1 11.5
via1 58.9 10.0
hwire m2 58.7 $width 10.0 2.0

# inn down to its pin
vwire m3 $p_inn 16.0 23.64 0.4
via2 $p_inn 23.64
via2 $p_inn 16.0
hwire m2 [expr {$p_inn - 0.19}] $width 16.0 0.5

# vss pins on the pin-zone spine
via1 $x_vss 2.0
hwire m2 [expr {$x_vss - 0.3}] $width 2.0 2.0
via1 $x_vss 19.0
hwire m2 [expr {$x_vss - 0.3}] $width 19.0 1.0

# =============================================================================
# Labels
# =============================================================================
set xe [expr {$width - 0.2}]
foreach {name y} {vss 2.0 ph1 5.0 ph2 7.0 vdd 10.0 inp 14.0 inn 16.0 outp 22.0 outn 25.0} {
    pin $name metal2 $xe $y
}
pin vss metal2 $xe 19.0
pin ibias metal2 0.1 $yl1
pin vcm metal2 0.1 $yl2
pin ph1b metal2 0.1 $yph1b
pin ph2b metal2 0.1 $yph2b

tag tail    metal2 40.0 $ytail
tag stage1p metal2 28.6 $yla
tag stage1n metal2 28.6 $ylb
tag millerp metal3 $t_millerp 45.0
tag millern metal3 $t_millern 45.0
tag gatep   metal2 4.5 $yu4
tag gaten   metal2 54.7 $yu4
tag cmctrl  metal2 35.0 $yu3
tag cmref   metal2 35.0 $yu2
tag nbias   metal2 18.0 $ylc

gds write $gds
quit -noprompt
