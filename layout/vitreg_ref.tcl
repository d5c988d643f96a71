# ------------------------------------------------------------------------------
# vitreg_ref.tcl                    reference core top: bias and stage joined
# ------------------------------------------------------------------------------

units internal
snap internal

proc grid {value} { return [expr {int(round($value * 200.0))}] }
proc micron {value} { return [expr {$value / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Stacked cuts from one metal to another, centred on (x, y)
proc stack {from to x y} {
    set order {metal2 metal3 metal4}
    set cuts  {via2 via3}
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    if {$i > $j} { lassign [list $j $i] i j }
    for {set k $i} {$k < $j} {incr k} {
        foreach layer [lrange $order $k [expr {$k + 1}]] {
            rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
        rect [lindex $cuts $k] [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# Pin rectangles of a subcell, moved to where the subcell is placed
proc read_pins {file dx dy} {
    set layer_of {met2 metal2 met3 metal3 met4 metal4}
    set pins [dict create]
    set channel [open $file]
    while {[gets $channel line] >= 0} {
        if {[llength $line] != 6} continue
        lassign $line net layer x1 y1 x2 y2
        dict set pins $net [list [dict get $layer_of $layer] \
            [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    close $channel
    return $pins
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
    select cell $name
    return [lmap value [box values] {micron $value}]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

set shared  {vin gnd trim vref}
set pitch   2.0
set wire    1.0
set margin  3.0

cellname create vitreg_ref
load vitreg_ref

lassign [place ref_bias xbias 0 0] bx1 by1 bx2 by2

# The stage sits right of the bias, bottoms aligned, with one vertical track
# for each shared net in the channel between them.
set channel [expr {2 * $margin + [llength $shared] * $pitch}]
load ref_stage
select top cell
lassign [lmap value [box values] {micron $value}] sx1 sy1 sx2 sy2
load vitreg_ref
set stage_x [expr {$bx2 + $channel - $sx1}]
set stage_y [expr {$by1 - $sy1}]
place ref_stage xstage $stage_x $stage_y

set bias  [read_pins ref_bias.pins 0 0]
set stage [read_pins ref_stage.pins $stage_x $stage_y]

# ------------------------------------------------------------------------------
# Shared nets
# ------------------------------------------------------------------------------

# Each shared net leaves the bias on its pin's layer (east pins straight into
# the channel, north and south pins out past the cell and then along metal2),
# climbs a metal4 track in the channel, and enters the stage's west pin on
# that pin's layer.
set track [expr {$bx2 + $margin + $pitch / 2.0}]
set escape 0
foreach net $shared {
    lassign [dict get $bias $net]  blayer px1 py1 px2 py2
    lassign [dict get $stage $net] slayer qx1 qy1 qx2 qy2
    set half [expr {$wire / 2.0}]

    set sy [expr {($qy1 + $qy2) / 2.0}]
    if {abs($px2 - $bx2) < 0.01} {
        set by [expr {($py1 + $py2) / 2.0}]
        rect $blayer $px1 [expr {$by - $half}] [expr {$track + $half}] [expr {$by + $half}]
        stack $blayer metal4 $track $by
    } else {
        set bx [expr {($px1 + $px2) / 2.0}]
        incr escape
        if {abs($py2 - $by2) < 0.01} {
            set by [expr {$by2 + $margin + $escape * $pitch}]
            rect $blayer [expr {$bx - $half}] $py1 [expr {$bx + $half}] [expr {$by + $half}]
        } else {
            set by [expr {$by1 - $margin - $escape * $pitch}]
            rect $blayer [expr {$bx - $half}] [expr {$by - $half}] [expr {$bx + $half}] $py2
        }
        stack $blayer metal2 $bx $by
        rect metal2 $bx [expr {$by - $half}] [expr {$track + $half}] [expr {$by + $half}]
        stack metal2 metal4 $track $by
    }
    rect metal4 [expr {$track - $half}] $by [expr {$track + $half}] $sy
    rect metal4 [expr {$track - $half}] [expr {$by - $half}] [expr {$track + $half}] [expr {$by + $half}]
    rect metal4 [expr {$track - $half}] [expr {$sy - $half}] [expr {$track + $half}] [expr {$sy + $half}]
    stack metal4 $slayer $track $sy
    if {$qy2 - $qy1 > 2 * $wire} {
        rect $slayer [expr {$track - $half}] [expr {$sy - $half}] $qx2 [expr {$sy + $half}]
    } else {
        rect $slayer [expr {$track - $half}] $qy1 $qx2 $qy2
    }
    set track [expr {$track + $pitch}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Every port is labelled on metal drawn in this cell over its subcell's pin.
set ports {vin gnd cal done nbias ntail vref vflt code5 code4 code3 code2 code1 code0}
foreach net $ports {
    if {[dict exists $stage $net]} {
        lassign [dict get $stage $net] layer x1 y1 x2 y2
    } else {
        lassign [dict get $bias $net] layer x1 y1 x2 y2
    }
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# ------------------------------------------------------------------------------
# Save
# ------------------------------------------------------------------------------

select top cell
save vitreg_ref
quit -noprompt
