# ------------------------------------------------------------------------------
# vitreg_ref_bias.tcl               bias loop, trim array and start-up layout
# ------------------------------------------------------------------------------

# Every device comes from the kit's generators. Wiring is straight metal in
# three layers: metal1 stubs leave the device terminals vertically, metal2
# tracks run horizontally in the channels between device rows, and metal3
# lanes run vertically between channels. Each net owns its track in a channel
# and its lane, so different nets never share a layer at one place.

units internal
snap internal

set top ref_bias
file delete -force $top.mag
cellname create $top
load $top

source [file join [file dirname [info script]] vitreg_ref_common.tcl]

# ------------------------------------------------------------------------------
# Device placement
# ------------------------------------------------------------------------------

# A generated cell is placed so that the lower left corner of the given layer
# (the diffusion of a MOSFET, the contact heads of a resistor) lands on x, y.
# The layer's box and the gate contact are kept in parent coordinates.
array set shape {}

proc place {inst gen anchor x y params} {
    global top shape
    box values 0 0 0 0
    magic::gencell sky130::$gen $inst {*}$params
    set def [instance list celldef $inst]
    load $def
    select top cell
    lassign [box values] bx1 by1
    select clear
    select area $anchor
    lassign [select bbox] ax1 ay1 ax2 ay2
    select clear
    set gate {}
    if {$anchor in {pdiff ndiff}} {
        select area polycont
        set gate [select bbox]
        select clear
    }
    load $top
    set ox [expr {[grid $x] - $ax1}]
    set oy [expr {[grid $y] - $ay1}]
    select cell $inst
    move to [expr {$ox + $bx1}] [expr {$oy + $by1}]
    select clear
    set shape($inst) [lmap v [list [expr {$ax1 + $ox}] [expr {$ay1 + $oy}] \
                                   [expr {$ax2 + $ox}] [expr {$ay2 + $oy}]] {micron $v}]
    if {$gate ne ""} {
        lassign $gate gx1 gy1 gx2 gy2
        set shape($inst,gate) [list [micron [expr {($gx1 + $gx2) / 2 + $ox}]] \
                                    [micron [expr {$gy2 + $oy}]]]
    }
}

# MOSFET with one finger, gate contact on top only
proc mos {inst gen w l x y} {
    set anchor [expr {[string match *pfet* $gen] ? "pdiff" : "ndiff"}]
    place $inst $gen $anchor $x $y [list w $w l $l nf 1 guard 0 topc 1 botc 0]
}

# ------------------------------------------------------------------------------
# Channels, stubs and lanes
# ------------------------------------------------------------------------------

set pitch 0.6
array set track {}
array set span  {}
set stubs {}
set lanes {}

# Tracks from the top of a channel down, one per net; returns the bottom
proc channel {name ytop nets} {
    global track pitch
    set y [expr {$ytop - 0.55}]
    foreach net $nets {
        set track($name,$net) $y
        set y [expr {$y - $pitch}]
    }
    return [expr {$y + $pitch - 0.55}]
}

# Metal1 from a terminal at (x, y) to the net's track, with its via
proc stub {chan net x y} {
    global track span stubs
    set ty $track($chan,$net)
    if {$y > $ty} {
        set y1 [expr {$ty - 0.2}]
        set y2 $y
    } else {
        set y1 $y
        set y2 [expr {$ty + 0.2}]
    }
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect via1   [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
    lappend span($chan,$net) $x
    lappend stubs [list $chan $net $x $y1 $y2]
}

# Metal3 lane at x through the net's tracks in the given channels, and on to
# any extra heights (pins, capacitor straps)
proc lane {net x chans {extra {}}} {
    global track span lanes
    set ys $extra
    foreach chan $chans {
        set ty $track($chan,$net)
        lappend ys $ty
        lappend span($chan,$net) $x
        rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
    }
    set ys [lsort -real $ys]
    set y1 [expr {[lindex $ys 0] - 0.2}]
    set y2 [expr {[lindex $ys end] + 0.2}]
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    lappend lanes [list $net $x $y1 $y2]
}

# Metal2 tracks over the span of their stubs and lanes
proc tracks {} {
    global track span
    foreach key [lsort [array names span]] {
        set xs [lsort -real $span($key)]
        set y $track($key)
        if {[llength $xs] < 2} { puts "warning: track $key has one point" }
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.16}] \
                    [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.16}]
    }
}

# Stubs of different nets that come too close in one channel, and lanes too
proc clashes {} {
    global stubs lanes
    set count 0
    foreach a $stubs {
        foreach b $stubs {
            lassign $a ca na xa ya1 ya2
            lassign $b cb nb xb yb1 yb2
            if {$ca ne $cb || $na eq $nb || $xa >= $xb} continue
            if {$xb - $xa < 0.41 && $ya1 < $yb2 + 0.14 && $yb1 < $ya2 + 0.14} {
                puts "clash: stubs $na and $nb in $ca at $xa"
                incr count
            }
        }
    }
    foreach a $lanes {
        foreach b $lanes {
            lassign $a na xa ya1 ya2
            lassign $b nb xb yb1 yb2
            if {$na eq $nb || $xa > $xb} continue
            if {$xb - $xa < 0.71 && $ya1 < $yb2 + 0.3 && $yb1 < $ya2 + 0.3} {
                puts "clash: lanes $na and $nb at $xa"
                incr count
            }
        }
    }
    return $count
}

# Terminals of a MOSFET: gate up into one channel, both diffusions down into
# another. The diffusion stubs sit on the outer part of the contact strip.
proc wire_mos {inst gchan schan g a b} {
    global shape
    lassign $shape($inst) x1 y1 x2 y2
    lassign $shape($inst,gate) gx gy
    stub $gchan $g $gx [expr {$gy - 0.05}]
    stub $schan $a [expr {$x1 + 0.13}] [expr {$y1 + 0.1}]
    stub $schan $b [expr {$x2 - 0.13}] [expr {$y1 + 0.1}]
}

# Tap strip along a row, its contact at the left end wired to its net
proc tapstrip {kind x1 x2 y chan net} {
    if {$kind eq "n"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    rect $diff    $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont    [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect locali   [expr {$x1 + 0.05}] [expr {$y - 0.17}] [expr {$x2 - 0.05}] [expr {$y + 0.17}]
    set xc [expr {$x1 + 0.3}]
    rect viali    [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
    rect metal1   [expr {$xc - 0.13}] [expr {$y - 0.15}] [expr {$xc + 0.13}] [expr {$y + 0.15}]
    stub $chan $net $xc $y
}

# Metal2 tracks of different nets that overlap
proc track_clashes {} {
    global track span
    set count 0
    set keys [array names span]
    foreach a $keys {
        foreach b $keys {
            if {$a >= $b} continue
            lassign [split $a ,] ca na
            lassign [split $b ,] cb nb
            if {abs($track($a) - $track($b)) > 0.47} continue
            set xa [lsort -real $span($a)]
            set xb [lsort -real $span($b)]
            if {[lindex $xa 0] - 0.2 < [lindex $xb end] + 0.35 && [lindex $xb 0] - 0.2 < [lindex $xa end] + 0.35} {
                puts "clash: tracks $a and $b"
                incr count
            }
        }
    }
    return $count
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The resistor array forms the west column, the MOSFET rows the east column,
# and the lanes between them carry the nets that join the two. Nothing is
# drawn over the array above metal1, so every unit sees the same cover.
set ytop      118.22
set unit_l    2.31
set col_pitch 1.89
set columns   25
set row_span  [expr {$unit_l - 0.16 + 2 * 2.16}]
set band_x    [expr {($columns - 1) * $col_pitch + 1.41 + 0.8}]

proc col_x {c} { global col_pitch; return [expr {0.705 + $c * $col_pitch}] }

# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

# Eight rows of 23 units between a dummy unit at each end, and a dummy row
# above and below. Rows alternate between R, the trim segment and the tail
# resistor, so that the trim segment and R share one centroid row within 0.1
# rows. Each resistor runs as a serpentine of metal1 straps, alternately at
# the top and the bottom heads.
array set row_bottom {}

proc res_row {row y_top} {
    global row_span row_bottom unit_l columns
    set y [expr {$y_top - $row_span}]
    place r$row sky130_fd_pr__res_high_po_1p41 xpolycontact 0 $y \
        [list w 1.41 l $unit_l nx $columns guard 0]
    set row_bottom($row) $y
    return $y
}

proc pad {row side} {
    global row_bottom row_span
    set y $row_bottom($row)
    if {$side eq "top"} {
        return [list [expr {$y + $row_span - 2.135}] [expr {$y + $row_span - 0.03}]]
    }
    return [list [expr {$y + 0.03}] [expr {$y + 2.135}]]
}

proc strap {row c1 c2 side} {
    lassign [pad $row $side] y1 y2
    if {$c1 > $c2} { lassign [list $c2 $c1] c1 c2 }
    rect metal1 [expr {[col_x $c1] - 0.655}] $y1 [expr {[col_x $c2] + 0.655}] $y2
}

proc other {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }

# Head of one unit wired into a channel
proc head {chan net row col side} {
    global row_bottom row_span
    set y [expr {$side eq "top" ? $row_bottom($row) + $row_span - 0.1 : $row_bottom($row) + 0.1}]
    stub $chan $net [col_x $col] $y
}

# Serpentine through the columns in order, entering at the top head of the
# first. Taps are {units net channel}: a wire from the strap after that many
# units. Returns the side of the last head.
proc serpentine {row cols taps} {
    set side top
    for {set k 0} {$k < [llength $cols] - 1} {incr k} {
        set side [other $side]
        strap $row [lindex $cols $k] [lindex $cols [expr {$k + 1}]] $side
        foreach tap $taps {
            lassign $tap units net chan
            if {$units == $k + 1} {
                set x [expr {([col_x [lindex $cols $k]] + [col_x [lindex $cols [expr {$k + 1}]]]) / 2.0}]
                global row_bottom row_span
                set y [expr {$side eq "top" ? $row_bottom($row) + $row_span - 0.1 : $row_bottom($row) + 0.1}]
                stub $chan $net $x $y
            }
        }
    }
    return [other $side]
}

proc span_cols {a b} {
    set cols {}
    if {$a <= $b} {
        for {set c $a} {$c <= $b} {incr c} { lappend cols $c }
    } else {
        for {set c $a} {$c >= $b} {incr c -1} { lappend cols $c }
    }
    return $cols
}

# Rows and channels, top down
set y [expr {$ytop - 0.5}]
set y [res_row top $y]
set y [channel c0 $y {sense}]
set y [res_row 0 $y]
set y [channel c1 $y {rb_a trim tap0}]
set y [res_row 1 $y]
set y [channel c2 $y {tap1 tap2 tap3 tap4 trim_b rb_a tsource rt_b}]
set y [res_row 2 $y]
set y [channel c3 $y {rb_b rt_b}]
set y [res_row 3 $y]
set y [channel c4 $y {rt_c trim_b tap5}]
set y [res_row 4 $y]
set y [channel c5 $y {trim_c rb_b}]
set y [res_row 5 $y]
set y [channel c6 $y {rb_c trim_c}]
set y [res_row 6 $y]
set y [channel c7 $y {tap6 rb_c}]
set y [res_row 7 $y]
set y [channel c8 $y {}]
set y [res_row bottom $y]
set y [channel c9 $y {gnd}]
set array_bottom $y

# Dummies: the end columns and the end rows are one metal1 plate on gnd, so
# LVS drops them as shorted.
foreach c [list 0 [expr {$columns - 1}]] {
    rect metal1 [expr {[col_x $c] - 0.655}] $row_bottom(bottom) \
                [expr {[col_x $c] + 0.655}] [expr {$row_bottom(top) + $row_span - 0.03}]
}
foreach row {top bottom} {
    rect metal1 [expr {[col_x 0] - 0.655}] [expr {$row_bottom($row) + 0.03}] \
                [expr {[col_x [expr {$columns - 1}]] + 0.655}] [expr {$row_bottom($row) + $row_span - 0.03}]
}
stub c9 gnd [col_x 2] [expr {$row_bottom(bottom) + 0.1}]
stub c9 gnd [col_x 22] [expr {$row_bottom(bottom) + 0.1}]

# R: sense, rows 0, 2 (11 units), 5 and 7, then gnd
head c0 sense 0 1 top
serpentine 0 [span_cols 1 23] {}
head c1 rb_a 0 23 bottom
head c2 rb_a 2 1 top
serpentine 2 [span_cols 1 11] {}
head c3 rb_b 2 11 bottom
head c5 rb_b 5 1 top
serpentine 5 [span_cols 1 23] {}
head c6 rb_c 5 23 bottom
head c7 rb_c 7 1 top
serpentine 7 [span_cols 1 23] {}
strap 7 23 24 bottom

# Tail resistor: tsource, rows 2 (12 units), 3 and 4 (2 units), then gnd
head c2 tsource 2 12 top
serpentine 2 [span_cols 12 23] {}
head c2 rt_b 2 23 top
head c3 rt_b 3 1 top
serpentine 3 [span_cols 1 23] {}
head c4 rt_c 3 23 bottom
head c4 rt_c 4 2 top
serpentine 4 [span_cols 2 1] {}
strap 4 1 0 top

# Trim segment: trim, rows 1, 4 (21 units) and 6 (21 units), then the half
# step (two units in parallel) to gnd. Taps after 2, 3, 5, 9, 17, 33 and 65
# units.
head c1 trim 1 1 top
serpentine 1 [span_cols 1 23] {{2 tap0 c1} {3 tap1 c2} {5 tap2 c2} {9 tap3 c2} {17 tap4 c2}}
head c2 trim_b 1 23 bottom
head c4 trim_b 4 3 top
serpentine 4 [span_cols 3 23] {{10 tap5 c4}}
head c5 trim_c 4 23 bottom
head c6 trim_c 6 1 top
serpentine 6 [span_cols 1 21] {}
strap 6 21 23 bottom
strap 6 22 24 top
stub c7 tap6 [expr {([col_x 21] + [col_x 22]) / 2.0}] [expr {$row_bottom(6) + 0.1}]

# Links between rows, in the band east of the array
set link_x [expr {$band_x + 0.3}]
lane rb_a    $link_x                 {c1 c2}
lane rb_b    $link_x                 {c3 c5}
lane rb_c    $link_x                 {c6 c7}
lane rt_b    [expr {$link_x + 1.0}]  {c2 c3}
lane trim_c  [expr {$link_x + 1.0}]  {c5 c6}
lane trim_b  [expr {$link_x + 2.0}]  {c2 c4}

# The west column's gnd (dummies, switch row) meets the rows' gnd in the pin
# channel, below every other track
set array_gnd_x [expr {$link_x + 2.0}]

# ------------------------------------------------------------------------------
# MOSFET rows
# ------------------------------------------------------------------------------

set mos_x [expr {$link_x + 27.5}]
array set generator {
    p   sky130_fd_pr__pfet_01v8
    n   sky130_fd_pr__nfet_01v8
    lvt sky130_fd_pr__nfet_01v8_lvt
}
array set nets {}

# Devices left to right with their diffusion bottoms on y; each entry is
# {instance type w l a b gate}, and a bare number widens the next gap
proc row {y devices {start {}}} {
    global mos_x generator nets shape
    if {$start eq ""} { set start $mos_x }
    set x [expr {$start + 0.8}]
    set gap 0.5
    foreach device $devices {
        if {[llength $device] == 1} {
            set x [expr {$x + $device}]
            continue
        }
        lassign $device inst type w l a b g
        mos $inst $generator($type) $w $l $x $y
        set nets($inst) [list $a $b $g]
        set x [expr {[lindex $shape($inst) 2] + $gap}]
    }
    return $x
}

proc wire_row {devices gchan schan} {
    global nets
    foreach device $devices {
        if {[llength $device] == 1} continue
        set inst [lindex $device 0]
        lassign $nets($inst) a b g
        wire_mos $inst $gchan $schan $g $a $b
    }
}

# Loop mirror: MP1, MP2, MP4 and the two halves of MP8 interdigitated from one
# 16/2 unit as D-2-8-1-8-4-D, so that MP8 centres on MP1; the tail
# generator's core pair beside it
set row_pa {
    {dma   p 16 2 vin vin        vin}
    {mp2   p 16 2 vin kick       pbias}
    {mp8a  p 16 2 vin vref       pbias}
    {mp1   p 16 2 vin diode      pbias}
    {mp8b  p 16 2 vin vref       pbias}
    {mp4   p 16 2 vin mp4d       pbias}
    {dmb   p 16 2 vin vin        vin}
    0.5
    {mp5a  p 16 4 vin kick_tail  kick_tail}
    {mp6a  p 16 4 vin sense_tail kick_tail}
    {mp6b  p 16 4 vin sense_tail kick_tail}
    {mp5b  p 16 4 vin kick_tail  kick_tail}
}
set row_pb {}
foreach suffix {a b c d e f g h} {
    lappend row_pb [list mp7$suffix p 16 4 vin ntail kick_tail]
}
lappend row_pb 0.5 {mpg p 2 0.15 mp4d nbias cmpenb}
set row_pc {
    {mu1  p 0.42 10   vin   pull0 gnd}
    {mu2  p 0.42 10   pull0 pull1 gnd}
    {mu3  p 0.42 10   pull1 pull2 gnd}
    {mu4  p 0.42 10   pull2 start gnd}
    0.5
}
for {set k 0} {$k < 6} {incr k} {
    lappend row_pc [list mi${k}p p 0.42 0.15 vin on$k code$k]
}
lappend row_pc {migp p 0.42 0.15 vin cmpenb cmpen}
set row_na {}
foreach suffix {a b c d e f g h} {
    lappend row_na [list mn6$suffix n 16 4 tsource tdrain sense_tail]
}
lappend row_na {mn5 n 16 4 gnd sense_tail sense_tail}
set row_nb {
    {m2   lvt 16 1   sense  diode     kick}
    {mn8  lvt 16 1   tdrain kick_tail ntail}
    {mf   lvt 4  1   pbias  vin       diode}
    {m1   lvt 4  2   gnd    kick      sense}
    {ms1  lvt 4  1   detect start     sense}
    {ms2  lvt 4  1   gnd    detect    sense_tail}
    1.0
    {mn1  n   2  1   gnd    nbias     nbias}
    {mn7  n   2  1   gnd    ntail     ntail}
    {mk1  n   1  0.5 kick   vin       start}
    {mk2  n   1  0.5 gnd    kick_tail start}
    {mign n   0.42 0.15 gnd cmpenb    cmpen}
    {mng  n   0.42 0.15 gnd nbias     cmpenb}
}
# Each 40/0.15 trim switch is four 10/0.15 units in parallel
set row_nc {}
for {set k 0} {$k < 6} {incr k} {
    foreach suffix {a b c d} {
        lappend row_nc [list ms$k$suffix n 10 0.15 tap$k tap[expr {$k + 1}] on$k]
    }
}
foreach suffix {a b c d} {
    lappend row_nc [list msh$suffix n 10 0.15 tap6 gnd cal]
}
lappend row_nc 0.5
for {set k 0} {$k < 6} {incr k} {
    lappend row_nc [list mi${k}n n 0.42 0.15 gnd on$k code$k]
}

# Rows and channels, top down. Below each row a tap strip, then the channel
# of its diffusion nets and of the next row's gates.
set y [channel cp0 $ytop {pbias vin kick_tail gnd}]
set yb [expr {$y - 1.6 - 16}]
set right(pa) [row $yb $row_pa]
set strip(pa) [expr {$yb - 0.6}]
set upper(pa) [expr {$yb + 17.0}]
set y [channel cp1 [expr {$yb - 1.0}] {vin vref diode kick mp4d sense_tail kick_tail cmpenb}]
set yb [expr {$y - 1.6 - 16}]
set right(pb) [row $yb $row_pb]
set strip(pb) [expr {$yb - 0.6}]
set upper(pb) [expr {$yb + 17.0}]
set y [channel cp2 [expr {$yb - 1.0}] {vin ntail mp4d nbias gnd code0 code1 code2 code3 code4 code5 cmpen}]
set yb [expr {$y - 0.7 - 0.42}]
set right(pc) [row $yb $row_pc]
set strip(pc) [expr {$yb - 0.6}]
set y [channel cp3 [expr {$yb - 1.0}] {vin pull0 pull1 pull2 start on0 on1 on2 on3 on4 on5 cmpenb sense_tail gnd}]
set nwell_bottom [expr {$strip(pc) - 0.6}]
set yb [expr {$y - 1.6 - 16}]
set right(na) [row $yb $row_na]
set strip(na) [expr {$yb - 0.6}]
set upper(na) [expr {$yb + 17.0}]
set y [channel cn1 [expr {$yb - 1.0}] {tsource tdrain gnd sense_tail kick ntail diode sense nbias start cmpen cmpenb}]
set yb [expr {$y - 1.6 - 16}]
set right(nb) [row $yb $row_nb]
set strip(nb) [expr {$yb - 0.6}]
set upper(nb) [expr {$yb + 17.0}]
set y [channel cn2 [expr {$yb - 1.0}] {sense diode tdrain kick_tail pbias vin gnd kick detect start nbias ntail cmpenb}]
set pitch 1.2
set y [channel cx $y {gnd vref trim pbias diode}]
set pitch 0.6
set mos_bottom $y

wire_row $row_pa cp0 cp1
wire_row $row_pb cp1 cp2
wire_row $row_pc cp2 cp3
wire_row $row_na cp3 cn1
wire_row $row_nb cn1 cn2

# Trim switches and their inverters under the array, beside their taps
set y [channel cs0 $array_bottom {on0 on1 on2 on3 on4 on5 cal code0 code1 code2 code3 code4 code5}]
set yb [expr {$y - 0.7 - 10}]
set right(nc) [row $yb $row_nc 0]
set strip(nc) [expr {$yb - 0.6}]
set y [channel cs1 [expr {$yb - 1.0}] {gnd tap0 tap1 tap2 tap3 tap4 tap5 tap6 on0 on1 on2 on3 on4 on5}]
set switch_bottom $y
wire_row $row_nc cs0 cs1

set mos_right 0
foreach r {pa pb pc na nb} {
    if {$right($r) > $mos_right} { set mos_right $right($r) }
}

# Taps: n-well strips on vin under the PMOS rows, substrate strips on gnd
# under the NMOS rows, and over the 16 um rows a second strip, so that no
# diffusion is 15 um or more from a tap
foreach {r chan} {pa cp1 pb cp2 pc cp3} {
    tapstrip n $mos_x $right($r) $strip($r) $chan vin
}
foreach {r chan} {na cn1 nb cn2} {
    tapstrip p $mos_x $right($r) $strip($r) $chan gnd
}
tapstrip p 0 $right(nc) $strip(nc) cs1 gnd
foreach {r chan} {pa cp0 pb cp1} {
    tapstrip n $mos_x $right($r) $upper($r) $chan vin
}
foreach {r chan} {na cp3 nb cn1} {
    tapstrip p $mos_x $right($r) $upper($r) $chan gnd
}
rect nwell [expr {$mos_x - 0.6}] $nwell_bottom [expr {$mos_right + 0.6}] [expr {$ytop - 0.2}]

# ------------------------------------------------------------------------------
# Follower load and mirror capacitor
# ------------------------------------------------------------------------------

# RL: two 0.35/100 units standing east of the rows, joined at their feet
set rl_span [expr {100 - 0.16 + 2 * 2.16}]
set rl_x    [expr {$mos_right + 2.0}]
set rl_top  [expr {$track(cp0,gnd) - 0.8}]
place rl sky130_fd_pr__res_high_po_0p35 xpolycontact $rl_x [expr {$rl_top - $rl_span}] \
    {w 0.35 l 100 nx 2 guard 0}
set rl_left  [expr {$rl_x + 0.175}]
set rl_right [expr {$rl_left + 0.83}]
stub cp0 pbias $rl_left  [expr {$rl_top - 0.1}]
stub cp0 gnd   $rl_right [expr {$rl_top - 0.1}]
set rl_foot [expr {$rl_top - $rl_span}]
rect metal1 [expr {$rl_left - 0.125}] [expr {$rl_foot + 0.03}] [expr {$rl_right + 0.125}] [expr {$rl_foot + 2.135}]
set east [expr {$rl_right + 0.175 + 1.0}]

# The antenna diodes take a band below the lowest channels.
set band_top    [expr {min($switch_bottom, $mos_bottom) - 0.5}]
set diode_y     [expr {$band_top - 0.8}]
set band_strip  [expr {$band_top - 2.4}]
set cell_bottom [expr {$band_top - 3.4}]

# Cuts with their pads, centred on (x, y)
proc mcon {x y} {
    rect locali [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

proc metal1_to_metal3 {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# ------------------------------------------------------------------------------
# Lanes
# ------------------------------------------------------------------------------

# Nets between the array and the rows, east of the links. The rows' tracks
# reach west only as far as these lanes, and the array's tracks east only as
# far as theirs, so the two never meet at one height.
set pins_south {nbias ntail code5 code4 code3 code2 code1 code0 cal cmpen}
set x [expr {$link_x + 3.0}]
array set lane_x {}
foreach {net chans} {
    trim    {c1 cx}
    tap0    {c1 cs1}
    tap1    {c2 cs1}
    tap2    {c2 cs1}
    tap3    {c2 cs1}
    tap4    {c2 cs1}
    tap5    {c4 cs1}
    tap6    {c7 cs1}
    code5   {cp2 cs0}
    code4   {cp2 cs0}
    code3   {cp2 cs0}
    code2   {cp2 cs0}
    code1   {cp2 cs0}
    code0   {cp2 cs0}
    cal     {cs0}
    on0     {cp3 cs0 cs1}
    on1     {cp3 cs0 cs1}
    on2     {cp3 cs0 cs1}
    on3     {cp3 cs0 cs1}
    on4     {cp3 cs0 cs1}
    on5     {cp3 cs0 cs1}
    sense   {c0 cn1 cn2}
    tsource {c2 cn1}
    gnd     {cp0 cp2 cp3 cn1 cn2 cx}
} {
    set extra {}
    if {$net eq "gnd"} { lappend extra [expr {$cell_bottom + 0.2}] }
    if {$net in $pins_south} { lappend extra [expr {$cell_bottom + 0.2}] }
    lane $net $x $chans $extra
    set lane_x($net) $x
    set x [expr {$x + 1.0}]
}
lane gnd $array_gnd_x {c9 cs1 cx} [list [expr {$cell_bottom + 0.2}]]

# Nets of the rows; those with a south pin run down to the cell's edge
set x [expr {$mos_x + 0.6}]
foreach {net chans} {
    vin        {cp0 cp1 cp2 cp3 cn2}
    pbias      {cp0 cn2 cx}
    kick_tail  {cp0 cp1 cn2}
    vref       {cp1 cx}
    diode      {cp1 cn1 cn2 cx}
    kick       {cp1 cn1 cn2}
    sense_tail {cp1 cp3 cn1}
    start      {cp3 cn1 cn2}
    tdrain     {cn1 cn2}
    nbias      {cp2 cn1 cn2}
    ntail      {cp2 cn1 cn2}
    mp4d       {cp1 cp2}
    cmpenb     {cp1 cp3 cn1 cn2}
    cmpen      {cp2 cn1}
} {
    set extra {}
    if {$net in $pins_south} { lappend extra [expr {$cell_bottom + 0.2}] }
    lane $net $x $chans $extra
    set lane_x($net) $x
    set x [expr {$x + 1.0}]
}

# ------------------------------------------------------------------------------
# Antenna diodes
# ------------------------------------------------------------------------------

# The code and cmpen lanes run from their south pins to minimum inverter
# gates only, so each gets a 0.45 x 0.45 n+ diode under its lane, with a
# substrate strip on gnd below the row.
foreach net {cmpen code5 code4 code3 code2 code1 code0} {
    set x $lane_x($net)
    rect ndiode  [expr {$x - 0.225}] [expr {$diode_y - 0.225}] [expr {$x + 0.225}] [expr {$diode_y + 0.225}]
    rect ndiodec [expr {$x - 0.085}] [expr {$diode_y - 0.085}] [expr {$x + 0.085}] [expr {$diode_y + 0.085}]
    mcon $x $diode_y
    metal1_to_metal3 $x $diode_y
}
set strip_x1 [expr {$lane_x(code5) - 1.0}]
set strip_x2 [expr {$lane_x(cmpen) + 1.0}]
rect psubdiff     $strip_x1 [expr {$band_strip - 0.25}] $strip_x2 [expr {$band_strip + 0.25}]
rect psubdiffcont [expr {$strip_x1 + 0.1}] [expr {$band_strip - 0.085}] [expr {$strip_x2 - 0.1}] [expr {$band_strip + 0.085}]
rect locali       [expr {$strip_x1 + 0.05}] [expr {$band_strip - 0.17}] [expr {$strip_x2 - 0.05}] [expr {$band_strip + 0.17}]
mcon  $lane_x(gnd) $band_strip
metal1_to_metal3 $lane_x(gnd) $band_strip

# East pins on the pin channel's tracks
foreach net {vref trim pbias diode} {
    lappend span(cx,$net) $east
}

tracks
set clash_count [expr {[clashes] + [track_clashes]}]
puts "clashes: $clash_count"

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

set pin_list {}
foreach net {vref trim pbias diode} {
    set y $track(cx,$net)
    lappend pin_list [list $net met2 [expr {$east - 1.5}] [expr {$y - 0.3}] $east [expr {$y + 0.3}]]
}
foreach net $pins_south {
    set x $lane_x($net)
    lappend pin_list [list $net met3 [expr {$x - 0.3}] $cell_bottom [expr {$x + 0.3}] [expr {$cell_bottom + 1.0}]]
}

# Supply taps for the straps of the top cell: the vin lane up to the north
# edge, both gnd lanes down to the south edge
set vin_x $lane_x(vin)
rect metal3 [expr {$vin_x - 0.2}] $track(cp0,vin) [expr {$vin_x + 0.2}] [expr {$ytop - 0.2}]
lappend pin_list [list vin.north met3 [expr {$vin_x - 0.2}] [expr {$ytop - 1.2}] [expr {$vin_x + 0.2}] [expr {$ytop - 0.2}]]
foreach {name x} [list gnd.south1 $array_gnd_x gnd.south2 $lane_x(gnd)] {
    lappend pin_list [list $name met3 [expr {$x - 0.2}] $cell_bottom [expr {$x + 0.2}] [expr {$cell_bottom + 1.0}]]
}

set channel [open $top.pins w]
foreach pin $pin_list {
    lassign $pin net layer x1 y1 x2 y2
    set layer_name [expr {$layer eq "met2" ? "metal2" : "metal3"}]
    rect $layer_name $x1 $y1 $x2 $y2
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    if {[string first . $net] < 0} { label $net c $layer_name }
    puts $channel [format "%-6s %s %9.3f %9.3f %9.3f %9.3f" $net $layer $x1 $y1 $x2 $y2]
}
close $channel

# ------------------------------------------------------------------------------
# Save
# ------------------------------------------------------------------------------

foreach child [cellname list children $top] {
    load $child
    save $child
}
load $top
select top cell
puts "ref_bias box: [lmap v [box values] {micron $v}]"
save $top
quit -noprompt
