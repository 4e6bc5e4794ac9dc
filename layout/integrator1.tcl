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

# Magic's internal unit, in um
set unit 0.005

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
load ota
select top cell
set ota_width [expr {[lindex [box values] 2] * $unit}]
set sc_x      [expr {$ota_width + 3.0}]
load integrator1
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
# Ports of one leaf alone are labelled where the leaf labels them, so the
# positions follow the leaf scripts.
proc leaf_label {cell name} {
    global unit
    load $cell
    box 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} {
        error "$cell has no label $name"
    }
    return [list [expr {($x1 + $x2) * $unit / 2.0}] [expr {($y1 + $y2) * $unit / 2.0}]]
}

#   cell        x offset    layer   ports
set leaf_ports [list \
    ota         0           m2      {ibias vcm ph1b ph2b} \
    integ1_sc   $sc_x       m2      {bpp bpn} \
    integ1_sc   $sc_x       m3      {rst vcmi ph1d x2p ph1db ph2d ph2db x2n vrefn vrefp d db}]
set ports {}
foreach {cell offset layer names} $leaf_ports {
    foreach name $names {
        lassign [leaf_label $cell $name] x y
        lappend ports $name $layer [expr {$x + $offset}] $y
    }
}
load integrator1

# ports shared by both leaves, on the straps in the gap
set x_gap [expr {$ota_width + 1.5}]
foreach {name y} {vss 2.0 ph1 5.0 ph2 7.0 vdd 10.0 outp 22.0 outn 25.0} {
    lappend ports $name m2 $x_gap $y
}
foreach {name layer x y} $ports {
    tag $name $layer $x $y
}

# virtual grounds, probed by benches
foreach {name y} {vgp 14.0 vgn 16.0} {
    box values [expr {$x_gap - 0.1}]um [expr {$y - 0.1}]um [expr {$x_gap + 0.1}]um [expr {$y + 0.1}]um
    label $name c m2
}

gds write build/layout/integrator1.gds
quit -noprompt
