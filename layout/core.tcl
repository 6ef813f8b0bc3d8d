# DAC core: five switch quads and the tap quad under the two R-2R ladders
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl

# Kit PCells from layout/devices.py, kept exactly as drawn
gds readonly true
gds rescale false
gds read build/core_devices.gds
load core -silent

source layout/common.tcl

proc port_label {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
}

# via farm from metal1 up to metal N over one box
proc stack {top x1 y1 x2 y2} {
    for {set level 1} {$level < $top} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

# Ladders: rsil units on a 4.35 um half-pitch grid in five rows, all upright, with dummies at the
# row ends. Units joined at a node face each other end to end across a 0.3 um poly gap, so every
# joint is a short, wide Metal1 plate over the heads rather than a bridge between side-by-side bars.
# A node with three heads has one unit on one side and two on the other, each overlapping half of
# the single head. Every supply head faces a Metal1 plate: the top bus, the plate over the dummies
# above R7, or the bottom plate of R5. R5 is the one leg that hangs from the bottom, because the legs
# of n1 and n2 cannot both hang from the top. OUTP is on the left, OUTN mirrored about x = 120.
set half 4.35
set row_pitch 28.3
set rows 5
set centre 120.0
set origin_p 85.5
set ladder_base 20.0

# unit: row, half-pitch column, top net, bottom net (P side); dummies have both heads on the supply
set units {
    R1 0 0 vcc end1      R3 0 2 vcc shunt0
    R2 1 0 end1 n0       R4 1 2 shunt0 n0
    R9 2 1 n0 n1         R7 2 4 vcc shunt2
    R6 3 0 n1 shunt1     R10 3 2 n1 n2       R8 3 4 shunt2 n2
    R5 4 0 shunt1 vcc    R11 4 3 n2 n3
    D0 0 -2 vcc vcc      D1 1 -2 vcc vcc     D2 2 -2 vcc vcc     D3 3 -2 vcc vcc     D4 4 -2 vcc vcc
    D5 0 4 vcc vcc       D6 1 4 vcc vcc      D7 0 6 vcc vcc      D8 1 6 vcc vcc
    D9 2 6 vcc vcc       D10 3 6 vcc vcc     D11 4 6 vcc vcc
}

proc row_y {row} { return [expr {$::ladder_base + ($::rows - 1 - $row) * $::row_pitch}] }

# left edge of a unit column on either side
proc unit_x {side column} {
    set x [expr {$::origin_p + $column * $::half}]
    if {$side eq "p"} { return $x }
    return [expr {2 * $::centre - $x - 8}]
}

# Each junction's plate covers its heads and reaches 8 um over the bodies on both sides, which
# gives the current that leaves a head outside the overlap a wide path. Past 8 um it gains little.
proc junction_y {junction} {
    if {$junction == 0} {
        return [list [expr {[row_y 0] + 19.37}] [expr {[row_y 0] + 40.0}]]
    }
    if {$junction == $::rows} {
        return [list [expr {[row_y [expr {$::rows - 1}]] - 30.0}] [expr {[row_y [expr {$::rows - 1}]] + 7.93}]]
    }
    return [list [expr {[row_y $junction] + 19.37}] [expr {[row_y [expr {$junction - 1}]] + 7.93}]]
}

# heads of one net at one junction share a plate where they touch or sit in the next column
set plates [dict create]
foreach side {p n} {
    foreach {name row column top bottom} $units {
        set x [unit_x $side $column]
        place rsil_unit $x [row_y $row]
        foreach {junction net} [list $row $top [expr {$row + 1}] $bottom] {
            set key "$side $junction $net"
            set left $x
            set right [expr {$x + 8}]
            set apart {}
            if {[dict exists $plates $key]} {
                foreach span [dict get $plates $key] {
                    lassign $span other_left other_right
                    if {$other_left > $right + 0.75 || $other_right < $left - 0.75} {
                        lappend apart $span
                    } else {
                        set left [expr {min($left, $other_left)}]
                        set right [expr {max($right, $other_right)}]
                    }
                }
            }
            dict set plates $key [linsert $apart end [list $left $right]]
        }
    }
}

# the plate span of one side and junction that holds x
proc plate_under {side junction x} {
    dict for {key spans} $::plates {
        lassign $key plate_side plate_junction
        if {$plate_side ne $side || $plate_junction != $junction} continue
        foreach span $spans {
            if {$x >= [lindex $span 0] && $x <= [lindex $span 1]} { return $span }
        }
    }
    error "no plate under x = $x at junction $junction on side $side"
}

# the three-head nodes get Metal2 and Metal3 over their plates as well
dict for {key spans} $plates {
    lassign $key side junction net
    lassign [junction_y $junction] bottom top
    foreach span $spans {
        lassign $span left right
        rect metal1 $left $bottom $right $top
        if {$net in {n0 n1 n2}} {
            stack 3 [expr {$left + 0.3}] [expr {$bottom + 0.3}] [expr {$right - 0.3}] [expr {$top - 0.3}]
        }
    }
}

# supply: outer spines, the plates over the dummies above R7 and a strip between the centre dummies
set spine_left [expr {$origin_p - 2 * $half - 6.0}]
set spine_right [expr {2 * $centre - $spine_left}]
lassign [junction_y $rows] bus_bottom
lassign [junction_y 0] top_bottom top_top
rect metal1 $spine_left $bus_bottom [expr {$origin_p - 2 * $half}] $top_top
rect metal1 [expr {2 * $centre - $origin_p + 2 * $half}] $bus_bottom $spine_right $top_top
rect metal1 $spine_left $top_bottom $spine_right $top_top
set notch_bottom [lindex [junction_y 2] 0]
rect metal1 [unit_x p 4] $notch_bottom [expr {$centre - 0.4}] $top_top
rect metal1 [expr {$centre + 0.4}] $notch_bottom [expr {[unit_x n 4] + 8}] $top_top
rect metal1 [expr {$centre - 0.4}] $bus_bottom [expr {$centre + 0.4}] [expr {$notch_bottom + 1.0}]

# Supply bus: Metal1 to Metal5 farms over the top bus, the plates over the dummies above R7 and
# the bottom plates of R5, tied by two TopMetal1 and TopMetal2 straps a side (A over the R5
# column, B over the centre). Every strap and plate stays under 30 um wide, so none needs slits.
# TopMetal1 straps keep 2 um or more apart. The TopMetal2 straps are narrower on their inner edges, so they
# keep 5 um apart (TM2.bR: 5 um beside a line wider than 5 um over a run of more than 50 um).
set farm_top [expr {[row_y 0] + 28.5}]
set bottom_top [expr {[row_y [expr {$rows - 1}]] + 7.6}]
stack 5 [expr {$spine_left + 0.3}] [expr {$top_bottom + 0.3}] [expr {$spine_right - 0.3}] [expr {$top_top - 0.3}]
# side, strap: TopMetal1 span, TopMetal2 span
set supply_straps [dict create]

# the bridge joins A and B at the bottom, on each metal (0 TopMetal1, 1 TopMetal2) as far as its straps reach
proc bridge_span {side index} {
    set a [lindex [dict get $::supply_straps $side a] $index]
    set b [lindex [dict get $::supply_straps $side b] $index]
    return [list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {max([lindex $a 1], [lindex $b 1])}]]
}
foreach side {p n} {
    if {$side eq "p"} {
        set plate [list [expr {$spine_left + 0.3}] [expr {$origin_p + 7.7}]]
        set notch [list [expr {[unit_x p 4] + 0.3}] [expr {$centre - 0.7}]]
        dict set supply_straps $side a [list \
            [list [expr {$spine_left + 0.2}] [expr {$origin_p + 8.5}]] \
            [list [expr {$spine_left + 0.2}] [expr {$origin_p + 7.0}]]]
        dict set supply_straps $side b [list \
            [list [expr {$origin_p + 10.5}] [expr {$centre - 1.1}]] \
            [list [expr {$origin_p + 12.0}] [expr {$centre - 2.5}]]]
    } else {
        set plate [list [expr {[unit_x n 0] + 0.3}] [expr {$spine_right - 0.3}]]
        set notch [list [expr {$centre + 0.7}] [expr {[unit_x n 4] + 7.7}]]
        dict set supply_straps $side a [list \
            [list [expr {2 * $centre - $origin_p - 8.5}] [expr {$spine_right - 0.2}]] \
            [list [expr {2 * $centre - $origin_p - 7.0}] [expr {$spine_right - 0.2}]]]
        dict set supply_straps $side b [list \
            [list [expr {$centre + 1.1}] [expr {2 * $centre - $origin_p - 10.5}]] \
            [list [expr {$centre + 2.5}] [expr {2 * $centre - $origin_p - 12.0}]]]
    }
    set strap_b [lindex [dict get $supply_straps $side b] 0]
    lassign $plate left right
    stack 5 $left [expr {$bus_bottom + 0.3}] $right $bottom_top
    rect metal5 [expr {$left - 0.1}] [expr {$bus_bottom + 0.2}] [expr {$right + 0.1}] [expr {$top_top - 0.2}]
    rect via5 [expr {$left + 0.5}] [expr {$bus_bottom + 0.8}] [expr {$right - 0.5}] [expr {$bottom_top - 0.4}]

    lassign $notch left right
    stack 5 $left [expr {$notch_bottom + 0.3}] $right $farm_top
    set left [expr {max($left, [lindex $strap_b 0]) + 0.6}]
    set right [expr {min($right, [lindex $strap_b 1]) - 0.6}]
    rect via5 $left [expr {$notch_bottom + 0.8}] $right [expr {$farm_top - 0.5}]

    foreach strap {a b} {
        lassign [dict get $supply_straps $side $strap] lower upper
        lassign $lower left right
        rect metal6 $left [expr {$bus_bottom + 0.2}] $right [expr {$top_top - 0.2}]
        rect via5 [expr {$left + 0.6}] [expr {$farm_top + 0.5}] [expr {$right - 0.6}] [expr {$top_top - 0.8}]
        lassign $upper left right
        rect metal7 $left [expr {$bus_bottom + 0.2}] $right [expr {$top_top - 0.2}]
        rect via6 [expr {$left + 0.6}] [expr {$bus_bottom + 0.8}] [expr {$right - 0.6}] [expr {$top_top - 0.8}]
    }
    foreach layer {metal6 metal7} index {0 1} {
        lassign [bridge_span $side $index] left right
        rect $layer $left [expr {$bus_bottom + 0.2}] $right [expr {$bus_bottom + 8.0}]
    }
}
port_label vcc metal1 [expr {$centre - 20}] [expr {$top_top - 6}] [expr {$centre + 20}] [expr {$top_top - 1}]

# Switch quads, top to bottom: bit 3 (at the output), bit 2, bit 1, bit 0, carry. In each quad the
# ten switches sit at a 15 um pitch: a dummy, the pairs of columns 0 to 3 (N then P), a dummy.
# The tap row sits between the bit-3 quad and the ladder.
set quad_x 48.725
set quad_pitch 79.0
set quad_top -34.5
set tap_y -18.5
set quads {3 2 1 0 c}

# Collector trunks. A static code can steer a node's whole current into one trunk, so the path is
# sized for DC at the largest pin code. The trunks run on TopMetal1 from their quads up to their
# junctions, in the band the return straps leave free and through a gap in supply strap B.
# outp and outn stay next to their quad, on Metal4 doubled by Metal5.
# net, TopMetal1 left edge and width (none for outp), Metal4 left edge and width (outp only),
# junction, quads served (P side; N mirrored)
set trunk_table {
    p0    100.0 2.6     {}  {}  2 {3 4}
    p1    96.25 2.1     {}  {}  3 {2}
    p2    107.4 2.1     {}  {}  4 {1}
    outp    {}  {}   103.1 3.8  5 {0}
}
set mirror_net {p0 n0 p1 n1 p2 n2 outp outn}
set lowest [expr {$quad_top - 4 * $quad_pitch - 67}]
proc mirror_x {left width} {
    if {$left eq ""} { return "" }
    return [expr {2 * $::centre - $left - $width}]
}
set trunks {}
foreach {net top_left top_width left width junction served} $trunk_table {
    lappend trunks $net $top_left $top_width $left $width $junction $served
    lappend trunks [dict get $mirror_net $net] [mirror_x $top_left $top_width] $top_width \
        [mirror_x $left $width] $width $junction $served
}

# TopMetal1 trunks take their band out of strap B and the bridge, up to 1.64 um above their top
set band_left [expr {96.25 - 1.64}]
set clearings {}
foreach {net top_x top_width x width junction served} $trunks {
    if {$top_x eq ""} continue
    set top_right [expr {$top_x + $top_width}]
    set top [expr {[lindex [junction_y $junction] 1] + 1.9}]
    if {[string index $net 0] eq "p"} {
        box [expr {$band_left - 0.6}] $lowest [expr {$top_right + 2.24}] $top
    } else {
        box [expr {$top_x - 2.24}] $lowest [expr {2 * $centre - $band_left + 0.6}] $top
    }
    erase via6
    erase via5
}
foreach {net top_x top_width x width junction served} $trunks {
    if {$top_x eq ""} continue
    set top_right [expr {$top_x + $top_width}]
    set side [expr {[string index $net 0] eq "p" ? "p" : "n"}]
    set y2 [expr {[lindex [junction_y $junction] 1] - 0.5}]
    if {$side eq "p"} {
        set clear [list $band_left [expr {$top_right + 1.64}]]
    } else {
        set clear [list [expr {$top_x - 1.64}] [expr {2 * $centre - $band_left}]]
    }
    lassign $clear clear_left clear_right
    set clear_top [expr {$y2 + 1.8}]

    # Erasing a TopVia leaves holes in both its metals, so the strap metals are painted back
    # over the margin before TopMetal1 itself is cleared.
    if {$side eq "p"} {
        set notch_span [list [expr {[unit_x p 4] + 0.2}] [expr {$centre - 0.6}]]
    } else {
        set notch_span [list [expr {$centre + 0.6}] [expr {[unit_x n 4] + 7.8}]]
    }
    set margin_left [expr {$clear_left - 0.6}]
    set margin_right [expr {$clear_right + 0.6}]
    set margin_top [expr {$clear_top + 0.6}]
    set repaint {}
    foreach layer {metal6 metal7} index {0 1} {
        lappend repaint [lindex [dict get $supply_straps $side b] $index] $layer \
            [expr {$bus_bottom + 0.2}] [expr {$top_top - 0.2}] \
            [bridge_span $side $index] $layer [expr {$bus_bottom + 0.2}] [expr {$bus_bottom + 8.0}]
    }
    lappend repaint $notch_span metal5 [expr {$notch_bottom + 0.2}] [expr {$farm_top + 0.1}]
    foreach {span layer y1 y2} $repaint {
        set left [expr {max([lindex $span 0], $margin_left)}]
        set right [expr {min([lindex $span 1], $margin_right)}]
        set top [expr {min($y2, $margin_top)}]
        if {$left >= $right || $y1 >= $top} continue
        rect $layer $left $y1 $right $top
    }
    lappend clearings $clear_left $clear_right $clear_top
}
foreach {clear_left clear_right clear_top} $clearings {
    box $clear_left $lowest $clear_right $clear_top
    erase metal6
}
foreach {net top_x top_width x width junction served} $trunks {
    set side [expr {[string index $net 0] eq "p" || $net eq "outp" ? "p" : "n"}]
    set lowest_quad [expr {$quad_top - [tcl::mathfunc::max {*}$served] * $quad_pitch}]
    set reach [expr {$lowest_quad + ($side eq "p" ? 2.0 : 9.0)}]

    # junction stack over the node plate
    if {$junction == $rows} {
        set y1 -8.0; set y2 -3.0
    } else {
        lassign [junction_y $junction] plate_bottom plate_top
        set y1 [expr {$plate_bottom + 0.5}]
        set y2 [expr {$plate_top - 0.5}]
    }

    if {$top_x eq ""} {
        set right [expr {$x + $width}]
        stack 4 [expr {$x + 0.2}] $y1 [expr {$right - 0.2}] $y2
        foreach layer {metal4 metal5} {
            rect $layer $x $reach $right [expr {$y2 + 0.1}]
        }
        via 4 [expr {$x + 0.2}] $y1 [expr {$right - 0.2}] $y2
        port_label $net metal1 [expr {$x + 0.5}] -6.0 [expr {$right - 0.5}] -2.0
        continue
    }

    # The stack stays on its node plate where the trunk overhangs it (p0 and n0), so its Metal1
    # keeps 0.7 um from the supply plate of the next column (M1.f: 0.6 um beside a line wider
    # than 10 um over a run of more than 10 um).
    set top_right [expr {$top_x + $top_width}]
    lassign [plate_under $side $junction [expr {($top_x + $top_right) / 2}]] plate_left plate_right
    set left [expr {max($top_x, $plate_left)}]
    set right [expr {min($top_right, $plate_right)}]
    stack 4 [expr {$left + 0.2}] $y1 [expr {$right - 0.2}] $y2
    via 4 [expr {$left + 0.2}] $y1 [expr {$right - 0.2}] $y2
    rect metal6 $top_x $reach $top_right [expr {$y2 + 0.1}]
    rect via5 [expr {$left + 0.32}] [expr {$y1 + 0.1}] [expr {$right - 0.32}] [expr {$y2 - 0.1}]
}

# TopMetal straps of the supply return, clear of the trunk band where the collector trunks run on
# TopMetal1. On TopMetal2 the two pairs 2.2 um apart give up 1.4 um each, so they keep 5 um apart
# (TM2.bR: 5 um beside a line wider than 5 um over a run of more than 50 um).
set return_straps {40.0 68.8 71.0 94.6 111.4 128.8 145.6 169.8 172.0 201.5}
set return_straps_top {40.0 67.4 72.4 94.6 111.4 128.8 145.6 168.4 173.4 201.5}

for {set quad 0} {$quad < 5} {incr quad} {
    set y [expr {$quad_top - $quad * $quad_pitch}]
    set bit [lindex $quads $quad]
    set left [expr {$quad_x - 9}]
    set right [expr {$quad_x + 153}]

    for {set position 0} {$position < 10} {incr position} {
        place npn13G2_nx4 [expr {$quad_x + 15 * $position}] $y
    }

    # Collector straps on Metal3, P collectors below and N collectors above. Each strap widens
    # towards its landing as the collector currents add up: 2.5 um past one collector, 4.5 um past
    # two and 6 um past three.
    rect metal3 [expr {$quad_x + 29.1}] [expr {$y + 5.5}] [expr {$quad_x + 126.6}] [expr {$y + 8}]
    rect metal3 [expr {$quad_x + 13.9}] [expr {$y + 9}] [expr {$quad_x + 111.6}] [expr {$y + 11.5}]
    foreach {net top_x top_width x width junction served} $trunks {
        if {[lsearch $served $quad] < 0} continue
        if {$top_x eq ""} {
            set land_left $x; set land_right [expr {$x + $width}]
        } else {
            set land_left $top_x; set land_right [expr {$top_x + $top_width}]
        }
        if {[string index $net 0] eq "p" || $net eq "outp"} {
            set column_1 [expr {$quad_x + 66.6}]
            set column_2 [expr {$quad_x + 96.6}]
            rect metal3 [expr {$land_left - 0.1}] [expr {$y + 2.0}] $column_1 [expr {$y + 8}]
            rect metal3 $column_1 [expr {$y + 3.5}] $column_2 [expr {$y + 8}]
            set y1 [expr {$y + 2.2}]; set y2 [expr {$y + 7.8}]
        } else {
            set column_1 [expr {$quad_x + 44.0}]
            set column_2 [expr {$quad_x + 74.0}]
            rect metal3 $column_2 [expr {$y + 9}] [expr {$land_right + 0.1}] [expr {$y + 15}]
            rect metal3 $column_1 [expr {$y + 9}] $column_2 [expr {$y + 13.5}]
            set y1 [expr {$y + 9.2}]; set y2 [expr {$y + 14.8}]
        }

        # landing stack, down from TopMetal1 or from the Metal4 and Metal5 pair
        via 3 [expr {$land_left + 0.2}] $y1 [expr {$land_right - 0.2}] $y2
        via 4 [expr {$land_left + 0.2}] $y1 [expr {$land_right - 0.2}] $y2
        if {$top_x ne ""} {
            rect via5 [expr {$land_left + 0.32}] [expr {$y1 + 0.1}] [expr {$land_right - 0.32}] [expr {$y2 - 0.1}]
        }
    }

    # supply rail with substrate taps, tied to the metal2 edges
    rect psc $left [expr {$y - 67}] $right [expr {$y - 64.5}]
    via 1 $left [expr {$y - 67}] [expr {$left + 3}] [expr {$y - 64.5}]
    via 1 [expr {$right - 3}] [expr {$y - 67}] $right [expr {$y - 64.5}]
    for {set tail 0} {$tail < 4} {incr tail} {
        set strip [expr {$y - 10 - 14 * $tail - 11.0}]
        via 1 $left $strip [expr {$left + 3}] [expr {$strip + 1.6}]
        via 1 [expr {$right - 3}] $strip $right [expr {$strip + 1.6}]
    }

    # dummies: every terminal on the supply edge
    foreach {x edge} [list $quad_x $left [expr {$quad_x + 135}] [expr {$right - 3}]] {
        rect metal1 [expr {min($x - 0.925, $edge)}] [expr {$y + 1.02}] [expr {max($x + 6.475, $edge + 3)}] [expr {$y + 1.46}]
        rect metal1 [expr {min($x - 0.975, $edge)}] [expr {$y - 1.26}] [expr {max($x + 6.525, $edge + 3)}] [expr {$y - 1.02}]
        rect metal1 $edge [expr {$y - 1.26}] [expr {$edge + 3}] [expr {$y + 1.46}]
        via 1 $edge [expr {$y - 1.2}] [expr {$edge + 3}] [expr {$y + 1.4}]
        rect metal2 [expr {min($x - 0.925, $edge)}] [expr {$y - 0.785}] [expr {max($x + 6.475, $edge + 3)}] [expr {$y + 0.77}]
    }

    for {set column 0} {$column < 4} {incr column} {
        set xn [expr {$quad_x + 15 * (1 + 2 * $column)}]
        set xp [expr {$xn + 15}]

        # collectors up to their straps
        rect metal1 [expr {$xn - 0.925}] [expr {$y + 1.02}] [expr {$xn + 6.475}] [expr {$y + 11.5}]
        via 1 [expr {$xn - 0.9}] [expr {$y + 9.2}] [expr {$xn + 6.45}] [expr {$y + 11.3}]
        via 2 [expr {$xn - 0.9}] [expr {$y + 9.2}] [expr {$xn + 6.45}] [expr {$y + 11.3}]
        rect metal1 [expr {$xp - 0.925}] [expr {$y + 1.02}] [expr {$xp + 6.475}] [expr {$y + 8}]
        via 1 [expr {$xp - 0.9}] [expr {$y + 5.7}] [expr {$xp + 6.45}] [expr {$y + 7.8}]
        via 2 [expr {$xp - 0.9}] [expr {$y + 5.7}] [expr {$xp + 6.45}] [expr {$y + 7.8}]

        # base stubs carry the switch ports
        foreach {x polarity} [list $xn p $xp n] {
            rect metal1 [expr {$x - 0.975}] [expr {$y - 5.5}] [expr {$x + 6.525}] [expr {$y - 1.02}]
            port_label s$column$bit$polarity metal1 [expr {$x}] [expr {$y - 5.3}] [expr {$x + 5.5}] [expr {$y - 3.5}]
        }

        # pair emitters joined on metal2 and taken to the column's emitter strap
        set strap [expr {$xn - 3}]
        rect metal2 $strap [expr {$y - 0.785}] [expr {$xp - 0.925}] [expr {$y + 0.77}]
        set tail_y [expr {$y - 10 - 14 * 3}]
        rect metal2 $strap [expr {$tail_y + 0.2}] [expr {$strap + 1.5}] [expr {$y + 0.77}]

        # four tails under the pair, each with its own rppd
        for {set tail 0} {$tail < 4} {incr tail} {
            set xt [expr {$xn + 1}]
            set yt [expr {$y - 10 - 14 * $tail}]
            place npn13G2_nx10 $xt $yt

            # collector to the emitter strap
            rect metal1 [expr {$xt - 4}] [expr {$yt + 0.2}] [expr {$xt - 1.2}] [expr {$yt + 2.5}]
            rect metal1 [expr {$xt - 1.2}] [expr {$yt + 1.02}] [expr {$xt - 0.925}] [expr {$yt + 1.46}]
            via 1 [expr {$xt - 4}] [expr {$yt + 0.2}] [expr {$xt - 2.5}] [expr {$yt + 2.5}]

            # base to the column's bias strap
            rect metal1 [expr {$xt + 18.2}] [expr {$yt - 2.5}] [expr {$xt + 22.5}] [expr {$yt - 0.2}]
            rect metal1 [expr {$xt + 17.625}] [expr {$yt - 1.26}] [expr {$xt + 18.2}] [expr {$yt - 1.02}]
            via 1 [expr {$xt + 21}] [expr {$yt - 2.5}] [expr {$xt + 22.5}] [expr {$yt - 0.2}]

            # Each rppd sits right under its tail. The emitter strap of the cell is widened on
            # Metal2 over a Metal1 plate that carries the rppd head, with one via farm between
            # them. Both plates reach half way down over the rppd body, so the current reaches
            # the 4 um head from both sides. The foot plate takes the lower half.
            set xr [expr {$xt + 6.325}]
            set yr [expr {$yt - 9.3}]
            place rppd_emitter $xr $yr
            rect metal2 [expr {$xt - 0.925}] [expr {$yt - 6.65}] [expr {$xt + 17.575}] [expr {$yt + 0.77}]
            rect metal1 [expr {$xt - 0.6}] [expr {$yt - 6.65}] [expr {$xt + 17.3}] [expr {$yt - 1.56}]
            via 1 [expr {$xt - 0.4}] [expr {$yt - 6.45}] [expr {$xt + 17.1}] [expr {$yt - 1.76}]

            # the benches probe each foot by its schematic name
            set instance [expr {$bit eq "c" ? "xcarry" : "xbit$bit"}]
            port_label ${instance}_foot${column}_[expr {$tail + 1}] metal1 \
                [expr {$xt + 8}] [expr {$yt - 3.5}] [expr {$xt + 10}] [expr {$yt - 2.5}]

            # rppd foot to a supply strip across the quad, 0.3 um above the collector plate of the
            # next tail (M1.e: 0.22 um beside a line wider than 0.3 um over a run of more than 1 um)
            rect metal1 $left [expr {$yt - 11.1}] $right [expr {$yr - 0.13}]
        }
    }

    # The supply return of the rppd feet is in series with the 342 ohm degeneration, so each
    # strip is tied to a Metal3 plate and, between the collector trunks, up to the TopMetal straps.
    for {set tail 0} {$tail < 4} {incr tail} {
        set yt [expr {$y - 10 - 14 * $tail}]
        rect metal3 $left [expr {$yt - 11.2}] $right [expr {$yt - 5.0}]
        for {set column 0} {$column < 4} {incr column} {
            set xn [expr {$quad_x + 15 * (1 + 2 * $column)}]
            via 1 [expr {$xn - 1.0}] [expr {$yt - 11.0}] [expr {$xn + 21.5}] [expr {$yt - 7.15}]
            via 2 [expr {$xn - 1.0}] [expr {$yt - 11.0}] [expr {$xn + 21.5}] [expr {$yt - 7.15}]
        }
        foreach {x1 x2} $return_straps {
            via 3 [expr {$x1 + 0.2}] [expr {$yt - 11.0}] [expr {$x2 - 0.2}] [expr {$yt - 5.2}]
            via 4 [expr {$x1 + 0.2}] [expr {$yt - 11.0}] [expr {$x2 - 0.2}] [expr {$yt - 5.2}]
            rect via5 [expr {$x1 + 0.6}] [expr {$yt - 10.6}] [expr {$x2 - 0.6}] [expr {$yt - 5.6}]
        }
    }
}

# Tap quad: three pairs of Nx=1 switches at an 8 um pitch between the output trunks, with a
# dummy at both ends. The pairs are crossed, so the device with the p base sends its collector
# to outp, the opposite of the main quads. Their tails are outside the core, and the emitters
# are labelled on each pair's Metal2 link.
set tap_pitch 8.0
set tap_x [expr {$centre - 3.5 * $tap_pitch}]
for {set position 0} {$position < 8} {incr position} {
    place npn13G2_nx1 [expr {$tap_x + $tap_pitch * $position}] $tap_y
}

# Collector straps on Metal3, 1.4 um wide, outp below and outn above. Two collectors at most
# meet on either side of a landing (2.06 mA).
set tap_strap {outp 2.5 outn 5.5}
set first [expr {$tap_x + $tap_pitch - 0.925}]
set last [expr {$tap_x + 6 * $tap_pitch + 0.925}]
foreach {net left right} [list outp $first [expr {$last - $tap_pitch}] outn [expr {$first + $tap_pitch}] $last] {
    set strap [expr {$tap_y + [dict get $tap_strap $net]}]
    rect metal3 $left $strap $right [expr {$strap + 1.4}]
}

for {set pair 1} {$pair <= 3} {incr pair} {
    set xp [expr {$tap_x + (2 * $pair - 1) * $tap_pitch}]
    set xn [expr {$xp + $tap_pitch}]

    # collectors up to their straps
    foreach {x net} [list $xp outp $xn outn] {
        set strap [expr {$tap_y + [dict get $tap_strap $net]}]
        rect metal1 [expr {$x - 0.925}] [expr {$tap_y + 1.01}] [expr {$x + 0.925}] [expr {$strap + 1.4}]
        via 1 [expr {$x - 0.825}] [expr {$strap + 0.1}] [expr {$x + 0.825}] [expr {$strap + 1.3}]
        via 2 [expr {$x - 0.825}] [expr {$strap + 0.1}] [expr {$x + 0.825}] [expr {$strap + 1.3}]
    }

    # base stubs and the pair emitter
    foreach {x polarity} [list $xp p $xn n] {
        rect metal1 [expr {$x - 0.975}] [expr {$tap_y - 3.5}] [expr {$x + 0.975}] [expr {$tap_y - 1.02}]
        port_label ts$pair$polarity metal1 [expr {$x - 0.8}] [expr {$tap_y - 3.3}] [expr {$x + 0.8}] [expr {$tap_y - 1.6}]
    }
    rect metal2 [expr {$xp + 0.9}] [expr {$tap_y - 0.785}] [expr {$xn - 0.9}] [expr {$tap_y + 0.77}]
    port_label te$pair metal2 [expr {$xp + 1.5}] [expr {$tap_y - 0.6}] [expr {$xn - 1.5}] [expr {$tap_y + 0.6}]
}

# dummies: every terminal on the supply edge
foreach {x edge} [list $tap_x [expr {$quad_x - 9}] [expr {$tap_x + 7 * $tap_pitch}] [expr {$quad_x + 150}]] {
    rect metal1 [expr {min($x - 0.925, $edge)}] [expr {$tap_y + 1.01}] [expr {max($x + 0.925, $edge + 3)}] [expr {$tap_y + 1.25}]
    rect metal1 [expr {min($x - 0.975, $edge)}] [expr {$tap_y - 1.26}] [expr {max($x + 0.975, $edge + 3)}] [expr {$tap_y - 1.02}]
    rect metal1 $edge [expr {$tap_y - 1.26}] [expr {$edge + 3}] [expr {$tap_y + 1.25}]
    via 1 $edge [expr {$tap_y - 1.16}] [expr {$edge + 3}] [expr {$tap_y + 1.15}]
    rect metal2 [expr {min($x - 0.925, $edge)}] [expr {$tap_y - 0.785}] [expr {max($x + 0.925, $edge + 3)}] [expr {$tap_y + 0.77}]
}

# Landings on the output trunks. Above them a trunk can carry the bit-3 quad and the tap at
# once (16.9 mA), so from there up to the junction its Metal4 and Metal5 are widened to 5 um.
foreach {net top_x top_width x width junction served} $trunks {
    if {$net ni {outp outn}} continue
    set left [expr {$x - 0.6}]
    set right [expr {$x + $width + 0.6}]
    set strap [expr {$tap_y + [dict get $tap_strap $net]}]
    foreach layer {metal4 metal5} {
        rect $layer $left $strap $right -2.9
    }
    via 3 [expr {$left + 0.2}] [expr {$strap + 0.1}] [expr {$right - 0.2}] [expr {$strap + 1.3}]
    via 4 [expr {$left + 0.2}] [expr {$strap + 0.1}] [expr {$right - 0.2}] [expr {$strap + 1.3}]
}

# supply return straps on TopMetal1 and TopMetal2 over the quads
foreach {x1 x2} $return_straps {x3 x4} $return_straps_top {
    rect metal6 $x1 $lowest $x2 [expr {$quad_top + 14.0}]
    rect metal7 $x3 $lowest $x4 [expr {$quad_top + 14.0}]
    rect via6 [expr {$x3 + 0.6}] [expr {$lowest + 0.6}] [expr {$x4 - 0.6}] [expr {$quad_top + 13.4}]
}

# bias straps run through every quad, supply edges join the rails
set top_y [expr {$quad_top + 11.5}]
for {set column 0} {$column < 4} {incr column} {
    set x [expr {$quad_x + 15 * (1 + 2 * $column) + 22}]
    rect metal2 $x $lowest [expr {$x + 1.5}] $top_y
    port_label vb$column metal2 $x [expr {$top_y - 2}] [expr {$x + 1.5}] $top_y
}
foreach x [list [expr {$quad_x - 9}] [expr {$quad_x + 150}]] {
    rect metal2 $x $lowest [expr {$x + 3}] [expr {$tap_y + 1.25}]
}
port_label vss metal2 [expr {$quad_x - 9}] [expr {$lowest + 1}] [expr {$quad_x - 6}] [expr {$lowest + 2.5}]

gds write build/core.gds
quit -noprompt
