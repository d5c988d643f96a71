# ------------------------------------------------------------------------------
# vitreg_ref.tcl                    reference core top: bias and stage joined
# ------------------------------------------------------------------------------

units internal
snap internal

source [file join [file dirname [info script]] vitreg_ref_common.tcl]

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

set shared  {trim vref pbias diode}
set pitch   2.0
set wire    1.0
set margin  3.0

cellname create vitreg_ref
load vitreg_ref

lassign [place ref_bias xbias 0 0] bx1 by1 bx2 by2

# The stage sits right of the bias, with one vertical track for each shared
# net in the channel between them.
set channel [expr {2 * $margin + [llength $shared] * $pitch}]
load ref_stage
select top cell
lassign [lmap value [box values] {micron $value}] sx1 sy1 sx2 sy2
load vitreg_ref

# The stage's shared pins are kept above the bias's, so that no wire into
# the stage passes a via of a wire out of the bias.
set bias [read_pins ref_bias.pins 0 0]
set lowest  1e9
set highest -1e9
foreach net $shared {
    lassign [dict get $bias $net] layer x1 y1 x2 y2
    set highest [expr {max($highest, $y2)}]
}
set stage [read_pins ref_stage.pins 0 0]
foreach net $shared {
    lassign [dict get $stage $net] layer x1 y1 x2 y2
    set lowest [expr {min($lowest, $y1)}]
}
set stage_x [expr {$bx2 + $channel - $sx1}]
set stage_y [expr {max($by1 - $sy1, $highest + $margin - $lowest)}]
place ref_stage xstage $stage_x $stage_y
set stage [read_pins ref_stage.pins $stage_x $stage_y]

# ------------------------------------------------------------------------------
# Shared nets
# ------------------------------------------------------------------------------

# Each shared net leaves the bias on its pin's layer, climbs a metal4 track in
# the channel, comes back along metal3 and enters the stage's west pin, in
# metal2 for the last micron where the pin is metal2. East pins run straight
# into the channel; north and south pins first run out past the cell.
proc span {y1 y2 half} {
    if {$y2 - $y1 > 4 * $half} {
        set y [expr {($y1 + $y2) / 2.0}]
        return [list [expr {$y - $half}] [expr {$y + $half}]]
    }
    return [list $y1 $y2]
}

set track [expr {$bx2 + $margin + $pitch / 2.0}]
set entry [expr {$stage_x + $sx1 - 1.0}]
set escape 0
set half [expr {$wire / 2.0}]
foreach net $shared {
    lassign [dict get $bias $net]  blayer px1 py1 px2 py2
    lassign [dict get $stage $net] slayer qx1 qy1 qx2 qy2
    set distances [list [expr {$bx2 - $px2}] [expr {$px1 - $bx1}] \
                        [expr {$by2 - $py2}] [expr {$py1 - $by1}]]
    set side [lsearch -real $distances [tcl::mathfunc::min {*}$distances]]

    if {$side == 0} {
        set by [expr {($py1 + $py2) / 2.0}]
        lassign [span $py1 $py2 $half] wy1 wy2
        rect $blayer $px1 $wy1 [expr {$track + $half}] $wy2
        stack $blayer metal4 $track $by
    } else {
        set bx [expr {($px1 + $px2) / 2.0}]
        incr escape
        if {$side == 2} {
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

    set sy [expr {($qy1 + $qy2) / 2.0}]
    rect metal4 [expr {$track - $half}] [expr {min($by, $sy) - $half}] \
                [expr {$track + $half}] [expr {max($by, $sy) + $half}]
    stack metal4 metal3 $track $sy
    lassign [span $qy1 $qy2 $half] wy1 wy2
    if {$slayer eq "metal3"} {
        rect metal3 [expr {$track - $half}] [expr {$sy - $half}] $qx2 [expr {$sy + $half}]
    } else {
        rect metal3 [expr {$track - $half}] [expr {$sy - $half}] $entry [expr {$sy + $half}]
        stack metal3 $slayer $entry $sy
        rect $slayer [expr {$entry - 0.25}] $wy1 $qx2 $wy2
    }
    set track [expr {$track + $pitch}]
}

# ------------------------------------------------------------------------------
# Supply straps and filter shield
# ------------------------------------------------------------------------------

# vin runs along the north edge and gnd along the south edge, both on metal4
# over the full width, and the subcells' supply taps climb to them on
# metal3.
set strap   2.0
set left    0.0
set right   [expr {$stage_x + $sx2}]
set south   [expr {$by1 - 0.5 - $strap}]
set north   [expr {max($by2, $stage_y + $sy2) + 0.5 + $strap}]
rect metal4 $left $south $right [expr {$south + $strap}]
rect metal4 $left [expr {$north - $strap}] $right $north

proc tap_to_strap {rect strap_y} {
    lassign $rect layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect metal3 [expr {$x - 0.3}] [expr {min($y1, $strap_y)}] [expr {$x + 0.3}] [expr {max($y2, $strap_y)}]
    stack metal3 metal4 $x $strap_y
}
foreach {cell pins} [list bias $bias stage $stage] {
    dict for {name rect} $pins {
        if {[string match vin.* $name]} { tap_to_strap $rect [expr {$north - $strap / 2.0}] }
        if {[string match gnd.* $name]} { tap_to_strap $rect [expr {$south + $strap / 2.0}] }
    }
}

# A metal5 plate on gnd over the filter resistor and capacitor, reaching
# down to the gnd strap
set shield_x1 [expr {$stage_x + 66.5}]
set shield_x2 [expr {$stage_x + $sx2}]
set shield_y2 [expr {$stage_y + 111.5}]
rect metal5 $shield_x1 $south $shield_x2 $shield_y2
for {set x [expr {$shield_x1 + 2.0}]} {$x < $shield_x2 - 1.5} {set x [expr {$x + 4.0}]} {
    set y [expr {$south + $strap / 2.0}]
    rect via4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Every port is labelled on metal drawn in this cell, at the cell's edge:
# the supplies on their straps, the south pins of the bias cell and the
# north pins of the stage carried out to the edges.
box values [grid $left] [grid $south] [grid $right] [grid [expr {$south + $strap}]]
label gnd c metal4
port make
box values [grid $left] [grid [expr {$north - $strap}]] [grid $right] [grid $north]
label vin c metal4
port make

set ports {cal cmpen done nbias ntail vref vflt code5 code4 code3 code2 code1 code0}
foreach net $ports {
    if {[dict exists $stage $net]} {
        lassign [dict get $stage $net] layer x1 y1 x2 y2
        if {$y2 >= $stage_y + $sy2 - 0.01} { set y2 $north }
    } else {
        lassign [dict get $bias $net] layer x1 y1 x2 y2
        if {$y1 <= $by1 + 0.01} { set y1 $south }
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
