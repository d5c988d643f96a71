# ------------------------------------------------------------------------------
# vitreg_ref_common.tcl             grid and paint helpers of the core layout
# ------------------------------------------------------------------------------

# Coordinates are in microns, Magic's internal grid is 5 nm.
proc grid {value} { return [expr {int(round($value * 200.0))}] }
proc micron {value} { return [expr {$value / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Vias with their metal enclosures, centred on (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect metal4 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
