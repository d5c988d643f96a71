# ------------------------------------------------------------------------------
# vitreg_capunit.tcl                output capacitor unit, MIM over MOS
# ------------------------------------------------------------------------------

units internal
snap internal

source [file join [file dirname [info script]] vitreg_ref_common.tcl]

# Each kit cell is renamed after this unit, because the generator's suffixes
# repeat from one Magic run to the next and build/layout is shared with the
# reference core's cells.
proc device {name generator cellname x y args} {
    set cell [magic::gencell_makecell $generator {*}$args]
    cellname rename $cell $cellname
    box values 0 0 0 0
    getcell $cellname child 0 0 parent [grid $x] [grid $y]
    identify $name
    return $cellname
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The MIM is centred on the origin. Its generator cell is offset by 0.73 um,
# because the bottom plate's via3 strip sits on the right.
set mim_offset  0.73
set plate_left  -15.2
set plate_right 16.66
set cell_bottom -15.8
set cell_top    17.4

# The gate's metal3 island must clear every MIM by 1.34 um (Magic capm.11,
# KLayout capm.2b_a), so it sits in the gap above this unit's MIM.
set island_y    16.6
set gate_x      -0.4
set gnd_y       0.0
set gnd_via_x   15.5

set vout_strip  2.965
set gnd_strip   {16.16 16.64}

cellname create vitreg_capunit
load vitreg_capunit

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# A fifth of the top plate is contacted, which keeps the array's GDS and
# DRC small; the plate's spreading resistance is negligible at 500 units.
device C0 sky130::sky130_fd_pr__cap_mim_m3_1 capunit_mim $mim_offset 0 \
    w 30 l 30 ccov 20

# Tap contacts on the ring's sides carry the body to the source and drain.
device M0 sky130::sky130_fd_pr__nfet_01v8 capunit_nfet 0 0 \
    w 20 l 20 nf 1 guard 1 viagl 100 viagr 100

# ------------------------------------------------------------------------------
# MOS capacitor wiring
# ------------------------------------------------------------------------------

# Source, drain and ring joined in metal1 on each side, then to the bottom
# plate through a metal2 strap that leaves the MIM on the right, because
# via2 may not sit under a MIM.
foreach side {-1 1} {
    rect metal1 [expr {$side * 10.03}] -9.8 [expr {$side * 10.83}] 9.8
    via1 [expr {$side * 10.43}] $gnd_y
}
rect metal2 -10.61 [expr {$gnd_y - 0.19}] [expr {$gnd_via_x + 0.19}] [expr {$gnd_y + 0.19}]
via2 $gnd_via_x $gnd_y

# Gate from its upper contact strip to the island, then up to vout
via1 $gate_x 10.275
rect metal2 [expr {$gate_x - 0.18}] 10.275 [expr {$gate_x + 0.18}] $island_y
via2 $gate_x $island_y
via3 [expr {$gate_x + 0.8}] $island_y
rect metal3 [expr {$gate_x - 0.19}] [expr {$island_y - 0.21}] \
            [expr {$gate_x + 1.01}] [expr {$island_y + 0.21}]

# ------------------------------------------------------------------------------
# Edge straps
# ------------------------------------------------------------------------------

# vout runs over the top plate's contact and gnd over the bottom plate's via3
# strip, both from edge to edge, so units abut in columns. The bottom plates
# reach the side edges and join a row in metal3.
rect metal4 [expr {-$vout_strip}] $cell_bottom $vout_strip $cell_top
rect metal4 [lindex $gnd_strip 0] $cell_bottom [lindex $gnd_strip 1] $cell_top

set pins [list \
    vout  metal4 [expr {-$vout_strip}] [expr {$cell_top - 0.5}] $vout_strip $cell_top \
    gnd   metal4 [lindex $gnd_strip 0] [expr {$cell_top - 0.5}] [lindex $gnd_strip 1] $cell_top]

foreach {net layer x1 y1 x2 y2} $pins {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $net c $layer
    port make
}

# The abutment box is the unit's pitch.
box values [grid $plate_left] [grid $cell_bottom] [grid $plate_right] [grid $cell_top]
property FIXED_BBOX [box values]

# ------------------------------------------------------------------------------
# Save
# ------------------------------------------------------------------------------

foreach child [cellname list children vitreg_capunit] {
    load $child
    save $child
}
load vitreg_capunit
select top cell
save vitreg_capunit
quit -noprompt
