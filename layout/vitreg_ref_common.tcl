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
