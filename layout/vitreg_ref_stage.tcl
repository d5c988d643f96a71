# ------------------------------------------------------------------------------
# vitreg_ref_stage.tcl              lvt diode pair, noise filter and bypass
# ------------------------------------------------------------------------------

units internal
snap internal

source [file join [file dirname [info script]] vitreg_ref_common.tcl]

# Cuts with their metal enclosures, centred on (x, y)
proc mcon {x y} {
    rect locali [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# One kit device, its origin (the device centre) placed at (x, y)
proc device {name generator x y args} {
    set cell [magic::gencell_makecell $generator {*}$args]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
    return $cell
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Pair column at the left with the loop's mirror capacitor CC above it,
# filter resistor in the middle, MIM array at the right. Trunks run in metal2
# (horizontal) and metal3 (vertical).
set pair_x      37.0
set ma_y        46.5
set mb_y        15.0
set pocket_gap  1.4
set res_x       85.5
set res_y       53.345
set cap_x       137.5
set cap_y       61.5
set bypass_x    80.0
set bypass_y    114.0
set cc_x        25.03
set cc_pitch    24.5
set cc_y        71.5
set top_edge    120.0

set vref_y      108.3
set vflt_y      110.0
set vin_y       117.0
set units       42

cellname create ref_stage
load ref_stage

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Gate contacts only at the top, so the sources can reach the body ring below.
set pair_params {w 20 l 1 nf 40 guard 1 topc 1 botc 0}
device MA sky130::sky130_fd_pr__nfet_01v8_lvt $pair_x $ma_y {*}$pair_params
device MB sky130::sky130_fd_pr__nfet_01v8_lvt $pair_x $mb_y {*}$pair_params

# Units 0 and 41 are dummies.
device RF sky130::sky130_fd_pr__res_high_po_0p35 $res_x $res_y l 100 nx $units guard 1

device CF sky130::sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 30 l 30 nx 2 ny 3

device MP9 sky130::sky130_fd_pr__pfet_01v8_lvt $bypass_x $bypass_y w 2 l 0.35 nf 1 topc 1 botc 0

# CC of the bias loop, two 22 x 22 units side by side over the pocket of MA,
# between the two vref straps. The second is mirrored, so that both
# bottom-plate via strips face the gap between them.
device CCA sky130::sky130_fd_pr__cap_mim_m3_1 $cc_x $cc_y w 22 l 22 nx 1 ny 1
device CCB sky130::sky130_fd_pr__cap_mim_m3_1 [expr {$cc_x + $cc_pitch}] $cc_y w 22 l 22 nx 1 ny 1
select cell CCB
sideways
select clear

# ------------------------------------------------------------------------------
# Isolated p-wells
# ------------------------------------------------------------------------------

# Generator geometry of the 40-finger device, relative to its centre
set pwell_hx   26.635
set pwell_hy   10.895
set finger     1.29
set stripe_x0  -25.8
set stripe_top 9.845
set stripe_bot -10.155

foreach y [list $ma_y $mb_y] {
    set x1 [expr {$pair_x - $pwell_hx - $pocket_gap}]
    set x2 [expr {$pair_x + $pwell_hx + $pocket_gap}]
    box values [grid $x1] [grid [expr {$y - $pwell_hy - $pocket_gap}]] \
               [grid $x2] [grid [expr {$y + $pwell_hy + $pocket_gap}]]
    sky130::deep_nwell_draw

    # n-well ring to vin at its left side
    set ring_x [expr {$x1 - 0.03}]
    rect locali [expr {$ring_x - 0.085}] [expr {$y - 0.6}] [expr {$ring_x + 0.085}] [expr {$y + 0.6}]
    rect viali  [expr {$ring_x - 0.085}] [expr {$y - 0.5}] [expr {$ring_x + 0.085}] [expr {$y + 0.5}]
    rect metal1 0.5 [expr {$y - 0.56}] [expr {$ring_x + 0.145}] [expr {$y + 0.56}]
    via1 0.75 $y
    via2 0.75 $y
}

# ------------------------------------------------------------------------------
# Pair wiring
# ------------------------------------------------------------------------------

# Gate strap over the top gate contacts, joined by every drain (odd stripe);
# source strap over the bottom of the body ring, joined by every source.
foreach y [list $ma_y $mb_y] {
    rect metal1 [expr {$pair_x - 25.635}] [expr {$y + 10.005}] [expr {$pair_x + 25.635}] [expr {$y + 10.235}]
    rect metal1 [expr {$pair_x - 25.975}] [expr {$y - 10.745}] [expr {$pair_x + 25.975}] [expr {$y - 10.515}]
    rect viali  [expr {$pair_x - 25.9}]   [expr {$y - 10.715}] [expr {$pair_x + 25.9}]   [expr {$y - 10.545}]
    for {set k 0} {$k <= 40} {incr k} {
        set x [expr {$pair_x + $stripe_x0 + $k * $finger}]
        if {$k % 2} {
            rect metal1 [expr {$x - 0.115}] [expr {$y + $stripe_top - 0.05}] [expr {$x + 0.115}] [expr {$y + 10.1}]
        } else {
            rect metal1 [expr {$x - 0.115}] [expr {$y - 10.6}] [expr {$x + 0.115}] [expr {$y + $stripe_bot + 0.05}]
        }
    }
}

# mid: MA source strap down to MB gate strap
foreach x {20.0 37.0 54.0} {
    rect metal1 [expr {$x - 0.5}] [expr {$mb_y + 10.005}] [expr {$x + 0.5}] [expr {$ma_y - 10.515}]
}

# vref: MA gate strap up to the vref trunk at both ends, clear of CC
foreach x {11.95 62.05} {
    rect metal1 [expr {$x - 0.5}] [expr {$ma_y + 10.005}] [expr {$x + 0.5}] [expr {$vref_y + 0.18}]
    via1 $x $vref_y
}

# trim: MB source strap out to the left edge
rect metal1 0.5 [expr {$mb_y - 10.745}] [expr {$pair_x - 25.0}] [expr {$mb_y - 10.515}]
rect metal1 0.5 [expr {$mb_y - 10.85}] 1.5 [expr {$mb_y - 10.41}]
via1 1.0 [expr {$mb_y - 10.63}]
rect metal2 0.0 [expr {$mb_y - 10.83}] 1.18 [expr {$mb_y - 10.43}]

# ------------------------------------------------------------------------------
# Filter resistor
# ------------------------------------------------------------------------------

# Unit i sits at x0 + 0.83 i. The chain enters unit 1 at the top and leaves
# unit 40 at the top, alternating bottom and top jumpers in between.
set unit_x0   [expr {$res_x - 17.015}]
set pad_top   [expr {$res_y + 50.4}]
set pad_bot   [expr {$res_y - 50.4}]
set guard_top [expr {$res_y + 52.645}]
set guard_bot [expr {$res_y - 52.645}]

for {set i 1} {$i < 40} {incr i} {
    set x1 [expr {$unit_x0 + $i * 0.83 - 0.125}]
    set x2 [expr {$x1 + 0.83 + 0.25}]
    if {$i % 2} {
        rect metal1 $x1 [expr {$pad_bot - 0.4}] $x2 [expr {$pad_bot + 0.4}]
    } else {
        rect metal1 $x1 [expr {$pad_top - 0.4}] $x2 [expr {$pad_top + 0.4}]
    }
}

# Dummies: both ends to the guard ring
foreach i [list 0 [expr {$units - 1}]] {
    set x [expr {$unit_x0 + $i * 0.83}]
    rect metal1 [expr {$x - 0.16}] [expr {$pad_top - 0.4}] [expr {$x + 0.16}] [expr {$guard_top + 0.16}]
    rect metal1 [expr {$x - 0.16}] [expr {$guard_bot - 0.16}] [expr {$x + 0.16}] [expr {$pad_bot + 0.4}]
    mcon $x $guard_top
    mcon $x $guard_bot
}

# Guard ring to the gnd trunk below it
rect viali  [expr {$res_x - 17.2}] [expr {$guard_bot - 0.085}] [expr {$res_x + 17.2}] [expr {$guard_bot + 0.085}]
rect metal1 [expr {$res_x - 17.3}] [expr {$guard_bot - 0.18}] [expr {$res_x + 17.3}] [expr {$guard_bot + 0.18}]
foreach dx {-15.0 -5.0 5.0 15.0} {
    via1 [expr {$res_x + $dx}] $guard_bot
}

# Chain ends: unit 1 to vref, unit 40 to vflt
set x_in  [expr {$unit_x0 + 0.83}]
set x_out [expr {$unit_x0 + 40 * 0.83}]
rect metal1 [expr {$x_in - 0.125}] [expr {$pad_top}] [expr {$x_in + 0.125}] [expr {$vref_y}]
via1 $x_in $vref_y
rect metal1 [expr {$x_out - 0.125}] [expr {$pad_top}] [expr {$x_out + 0.125}] [expr {$vflt_y}]
via1 $x_out $vflt_y

# ------------------------------------------------------------------------------
# Filter capacitor
# ------------------------------------------------------------------------------

# Bottom plates (gnd) joined in metal3 between the columns and dropped to the
# gnd trunk; top plates (vflt) joined by a metal4 strap above the array.
rect metal3 [expr {$cap_x - 0.6}] [expr {$cap_y - 46.8}] [expr {$cap_x + 0.6}] [expr {$cap_y + 46.8}]
rect metal3 [expr {$cap_x - 0.6}] 0.0 [expr {$cap_x + 0.6}] [expr {$cap_y - 46.8}]
via2 $cap_x 0.6

set strap_y [expr {$cap_y + 48.3}]
rect metal4 [expr {$cap_x - 17.52}] [expr {$cap_y + 47.4}] [expr {$cap_x - 17.0}] [expr {$strap_y + 0.5}]
rect metal4 [expr {$cap_x + 15.54}] [expr {$cap_y + 47.4}] [expr {$cap_x + 16.06}] [expr {$strap_y + 0.5}]
rect metal4 [expr {$cap_x - 17.52}] [expr {$strap_y - 0.5}] [expr {$cap_x + 16.06}] [expr {$strap_y + 0.5}]

# ------------------------------------------------------------------------------
# Loop capacitor
# ------------------------------------------------------------------------------

# Top plates (diode) joined on metal4 above the units and dropped to a metal2
# line west; the bottom plates' via strips (pbias) joined on metal4 in the
# gap and taken south, below the capacitor, to a second metal2 line. No
# metal3 comes within 1.34 um of a plate (capm.11).
set diode_y [expr {$cc_y + 13.5}]
set pbias_y 57.9
set ccb_x   [expr {$cc_x + $cc_pitch}]
set gap_x   [expr {($cc_x + $ccb_x) / 2.0}]
foreach x [list [expr {$cc_x - 8.0}] [expr {$ccb_x + 8.0}]] {
    rect metal4 [expr {$x - 0.5}] [expr {$cc_y + 10.0}] [expr {$x + 0.5}] [expr {$diode_y + 0.5}]
}
rect metal4 [expr {$cc_x - 10.5}] [expr {$diode_y - 0.5}] [expr {$ccb_x + 8.5}] [expr {$diode_y + 0.5}]
via3 [expr {$cc_x - 10.0}] $diode_y
via2 [expr {$cc_x - 10.0}] $diode_y
rect metal3 [expr {$cc_x - 10.3}] [expr {$diode_y - 0.3}] [expr {$cc_x - 9.7}] [expr {$diode_y + 0.3}]
rect metal2 0.0 [expr {$diode_y - 0.3}] [expr {$cc_x - 10.0}] [expr {$diode_y + 0.3}]

rect metal4 [expr {$cc_x + 10.6}] [expr {$cc_y - 8.0}] [expr {$ccb_x - 10.6}] [expr {$cc_y + 8.0}]
rect metal4 [expr {$gap_x - 0.5}] [expr {$pbias_y - 0.3}] [expr {$gap_x + 0.5}] [expr {$cc_y - 8.0}]
via3 $gap_x $pbias_y
via2 $gap_x $pbias_y
rect metal3 [expr {$gap_x - 0.3}] [expr {$pbias_y - 0.3}] [expr {$gap_x + 0.3}] [expr {$pbias_y + 0.3}]
rect metal2 0.0 [expr {$pbias_y - 0.3}] $gap_x [expr {$pbias_y + 0.3}]

# ------------------------------------------------------------------------------
# Bypass switch
# ------------------------------------------------------------------------------

# Source down to the vref trunk, drain down to the vflt line, gate up to the
# done pin, n-well ring to vin.
rect metal1 [expr {$bypass_x - 0.435}] [expr {$vref_y - 0.18}] [expr {$bypass_x - 0.205}] [expr {$bypass_y}]
via1 [expr {$bypass_x - 0.32}] $vref_y
rect metal1 [expr {$bypass_x + 0.205}] [expr {$vflt_y - 0.18}] [expr {$bypass_x + 0.435}] [expr {$bypass_y}]
via1 [expr {$bypass_x + 0.32}] $vflt_y

rect metal1 [expr {$bypass_x - 0.155}] [expr {$bypass_y + 1.205}] [expr {$bypass_x + 0.155}] [expr {$top_edge - 1.0}]
via1 $bypass_x [expr {$top_edge - 1.0}]
via2 $bypass_x [expr {$top_edge - 1.0}]
rect metal3 [expr {$bypass_x - 0.4}] [expr {$top_edge - 1.5}] [expr {$bypass_x + 0.4}] $top_edge

rect viali  [expr {$bypass_x - 0.975}] [expr {$bypass_y - 0.6}] [expr {$bypass_x - 0.805}] [expr {$bypass_y + 0.6}]
rect metal1 [expr {$bypass_x - 3.0}] [expr {$vin_y - 0.25}] [expr {$bypass_x - 0.745}] [expr {$vin_y + 0.25}]
rect metal1 [expr {$bypass_x - 1.035}] [expr {$bypass_y - 0.66}] [expr {$bypass_x - 0.745}] [expr {$vin_y + 0.25}]
via1 [expr {$bypass_x - 2.8}] $vin_y

# ------------------------------------------------------------------------------
# Trunks and pins
# ------------------------------------------------------------------------------

rect metal3 0.0 2.0 1.5 [expr {$vin_y + 0.4}]
rect metal2 0.0 0.0 [expr {$cap_x + 0.6}] 1.2
rect metal2 0.0 [expr {$vref_y - 0.3}] [expr {$bypass_x - 0.14}] [expr {$vref_y + 0.3}]
rect metal2 [expr {$bypass_x + 0.14}] [expr {$vflt_y - 0.3}] [expr {$cap_x + 0.3}] [expr {$vflt_y + 0.3}]
rect metal2 0.5 [expr {$vin_y - 0.3}] [expr {$bypass_x - 2.6}] [expr {$vin_y + 0.3}]
via2 0.75 $vin_y

# vflt onto the capacitor's top-plate strap, and up to its pin
via2 $cap_x $vflt_y
via3 $cap_x $strap_y
rect metal3 [expr {$cap_x - 0.4}] [expr {$vflt_y - 0.2}] [expr {$cap_x + 0.4}] $top_edge

# Supply taps for the straps of the top cell: the vin trunk up to the north
# edge, and gnd trunk drops at the south edge
rect metal3 0.0 [expr {$vin_y + 0.4}] 1.5 $top_edge
foreach x {20.0 60.0 110.0} {
    via2 $x 0.6
    rect metal3 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] 1.2
}

set pins [list \
    vin   met3 0.0 2.0 1.5 [expr {$vin_y + 0.4}] \
    vin.north  met3 0.0 [expr {$top_edge - 1.0}] 1.5 $top_edge \
    gnd.south1 met3 19.7 0.0 20.3 1.2 \
    gnd.south2 met3 59.7 0.0 60.3 1.2 \
    gnd.south3 met3 109.7 0.0 110.3 1.2 \
    gnd   met2 0.0 0.0 1.2 1.2 \
    trim  met2 0.0 [expr {$mb_y - 10.83}] 1.18 [expr {$mb_y - 10.43}] \
    vref  met2 0.0 [expr {$vref_y - 0.3}] 1.2 [expr {$vref_y + 0.3}] \
    diode met2 0.0 [expr {$diode_y - 0.3}] 1.2 [expr {$diode_y + 0.3}] \
    pbias met2 0.0 [expr {$pbias_y - 0.3}] 1.2 [expr {$pbias_y + 0.3}] \
    done  met3 [expr {$bypass_x - 0.4}] [expr {$top_edge - 1.5}] [expr {$bypass_x + 0.4}] $top_edge \
    vflt  met3 [expr {$cap_x - 0.4}] [expr {$top_edge - 1.5}] [expr {$cap_x + 0.4}] $top_edge]

set layer_of {met2 metal2 met3 metal3}
set file [open ref_stage.pins w]
foreach {net layer x1 y1 x2 y2} $pins {
    if {[string first . $net] < 0} {
        box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
        label $net c [dict get $layer_of $layer]
        port make
    }
    puts $file [format "%-10s %s %8.3f %8.3f %8.3f %8.3f" $net $layer $x1 $y1 $x2 $y2]
}
close $file

# ------------------------------------------------------------------------------
# Save
# ------------------------------------------------------------------------------

foreach child [cellname list children ref_stage] {
    load $child
    save $child
}
load ref_stage
select top cell
save ref_stage
quit -noprompt
