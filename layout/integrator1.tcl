# =============================================================================
# integrator1.tcl        first integrator, OTA and capacitor cell abutted
# =============================================================================

# The leaves face each other across a 3 um gap, where their metal2 wires for
# the supplies, phases, virtual grounds and outputs end at the same heights.
# This cell adds the straps across the gap and the port labels.

drc off
gds readonly true
gds read build/layout/ota.gds
gds read build/layout/integ1_sc.gds

load integrator1 -silent
cellname rename integrator1 integrator1

proc place {cellname instance x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cellname child 0 0
    identify $instance
}

# Each label sits on a small patch of its wire's metal, drawn in this cell.
proc tag {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    paint $layer
    label $name c $layer
    port make
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# A strap whose ends sit at different heights jogs on metal3 in mid-gap.
proc strap {x1 x2 y1 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect m2 $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
        return
    }
    set xj [expr {($x1 + $x2) / 2.0}]
    rect m2 $x1 [expr {$y1 - $half}] [expr {$xj + 0.2}] [expr {$y1 + $half}]
    rect m2 [expr {$xj - 0.2}] [expr {$y2 - $half}] $x2 [expr {$y2 + $half}]
    via2 $xj $y1
    via2 $xj $y2
    rect m3 [expr {$xj - 0.15}] [expr {min($y1, $y2)}] [expr {$xj + 0.15}] [expr {max($y1, $y2)}]
}

# -----------------------------------------------------------------------------
# Placement and straps
# -----------------------------------------------------------------------------
set ota_width 62.8
set sc_x      65.8
place ota       xota 0     0
place integ1_sc xsc  $sc_x 0

#   ota port    ota y   integ1_sc y width
set straps {
    vss         2.0     2.0     2.0
    ph1         5.0     5.0     0.5
    ph2         7.0     7.0     0.5
    vdd         10.0    10.0    2.0
    inp         14.0    14.0    0.5
    inn         16.0    16.0    0.5
    vss         19.0    19.0    1.0
    outp        22.0    22.0    1.0
    outn        25.0    25.0    1.0
}
foreach {net y1 y2 width} $straps {
    strap $ota_width $sc_x $y1 $y2 $width
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
#   name    layer   x                   y
set ports [list \
    ibias   m2      0.1                 1.11 \
    vcm     m2      0.1                 1.69 \
    ph1b    m2      0.1                 5.71 \
    ph2b    m2      0.1                 6.29 \
    vss     m2      64.3                2.0 \
    ph1     m2      64.3                5.0 \
    ph2     m2      64.3                7.0 \
    vdd     m2      64.3                10.0 \
    outp    m2      64.3                22.0 \
    outn    m2      64.3                25.0 \
    bpp     m2      [expr {$sc_x + 198.3}] 17.3 \
    bpn     m2      [expr {$sc_x + 198.3}] 23.6]
foreach {name x} {rst 13.825 vcmi 19.15 ph1d 86.825 x2p 88.1 ph1db 90.425 ph2d 94.025
                  ph2db 97.625 x2n 102.5 vrefn 107.15 vrefp 113.4 d 122.825 db 155.675} {
    lappend ports $name m3 [expr {$sc_x + $x}] 0.15
}
foreach {name layer x y} $ports {
    tag $name $layer $x $y
}

# virtual grounds, probed by benches
foreach {name y} {vgp 14.0 vgn 16.0} {
    box values 64.2um [expr {$y - 0.1}]um 64.4um [expr {$y + 0.1}]um
    label $name c m2
}

gds write build/layout/integrator1.gds
quit -noprompt
