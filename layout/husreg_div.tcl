# ============================================================================
# husreg_div.tcl    divider layout, interleaved with end dummies
# ============================================================================
# The eight active units stand in one row as D A B B A A B B A D, where A is
# the upper half (VOUT to VFB) and B the lower half (VFB to VSS). Both halves
# have their centroid at the middle of the row, and the dummies give every
# active unit a neighbour on each side.
#
# Every head carries the same metal1 stub out into a channel, and no metal
# crosses a body. The joins are metal2 tracks in the channels above and below
# the row, and a substrate ring on VSS closes them.

drc off

# A .mag left by an earlier run would be read back by load.
file delete -force husreg_div.mag
load husreg_div

# ---------------------------------------------------------------- dimensions
# unit outline as the generator draws res_high_po_5p73 at l 103 with no guard
set unit_width   5.73
set unit_height  107.16
set unit_pitch   6.21
set head_inset   1.16

set stub_width   1.2
set stub_reach   6.34
set track_first  0.84
set track_width  1.0
set track_pitch  2.0

set ring_gap     2.0
set ring_clear   7.34
set ring_width   2.0
set riser_reach  10.34

# ---------------------------------------------------------------- helpers
proc um {value} { format %.3fum $value }

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# centre of unit n, counted from 0 at the left dummy
proc unit_centre {n} {
    global unit_pitch unit_width
    expr {$n * $unit_pitch + $unit_width / 2.0}
}

# height at a distance beyond the row's top or bottom edge
proc level {side distance} {
    global unit_height
    if {$side eq "top"} { return [expr {$unit_height + $distance}] }
    return [expr {-$distance}]
}

proc track_span {side track} {
    global track_first track_width track_pitch
    set near [expr {$track_first + $track * $track_pitch}]
    list [level $side $near] [level $side [expr {$near + $track_width}]]
}

# ---------------------------------------------------------------- units
set row {XRD1 XRA1 XRB2 XRB1 XRA4 XRA3 XRB3 XRB4 XRA2 XRD2}
set row_width [expr {([llength $row] - 1) * $unit_pitch + $unit_width}]

set position 0
foreach name $row {
    set left [expr {$position * $unit_pitch}]
    box [um $left] 0um [um $left] 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 $name w 5.73 l 103 guard 0
    incr position
}

# ---------------------------------------------------------------- head stubs
for {set n 0} {$n < [llength $row]} {incr n} {
    set x [unit_centre $n]
    foreach side {top bottom} {
        paint_box metal1 [expr {$x - $stub_width / 2}] [level $side [expr {-$head_inset}]] \
            [expr {$x + $stub_width / 2}] [level $side $stub_reach]
    }
}

# ---------------------------------------------------------------- series joins
# Each join is one straight metal2 track from its first unit to its last,
# with a via at both stubs.
proc join_units {side track first last} {
    global stub_width
    lassign [track_span $side $track] y1 y2
    set x1 [expr {[unit_centre $first] - $stub_width / 2}]
    set x2 [expr {[unit_centre $last] + $stub_width / 2}]
    paint_box metal2 $x1 $y1 $x2 $y2
    foreach n [list $first $last] {
        set x [unit_centre $n]
        paint_box via1 [expr {$x - $stub_width / 2}] $y1 [expr {$x + $stub_width / 2}] $y2
    }
}

#          side   track  units
set joins {
    a1     bottom 1      {1 8}
    a2     top    0      {8 5}
    a3     bottom 0      {5 4}
    VFB    top    2      {4 3}
    b1     bottom 0      {3 2}
    b2     top    1      {2 6}
    b3     bottom 0      {6 7}
}
foreach {net side track units} $joins {
    join_units $side $track {*}[lsort -integer $units]
}

# ---------------------------------------------------------------- substrate ring
set ring_left   [expr {-$ring_gap - $ring_width}]
set ring_right  [expr {$row_width + $ring_gap + $ring_width}]
set ring_bottom [level bottom [expr {$ring_clear + $ring_width}]]
set ring_top    [level top [expr {$ring_clear + $ring_width}]]

# Each side is a band with the tap contacts in its inner half and the mcon
# row in its outer half. The top and bottom bands leave the corners to the
# side bands, because a tap contact and an mcon may not overlap.
proc ring_band {x1 y1 x2 y2 inner_half} {
    global ring_width
    paint_box psubdiff $x1 $y1 $x2 $y2
    paint_box locali   $x1 $y1 $x2 $y2
    paint_box metal1   $x1 $y1 $x2 $y2
    if {$x2 - $x1 < $y2 - $y1} {
        set half [expr {($x1 + $x2) / 2.0}]
        if {$inner_half eq "high"} { set tap [list $half $x2]; set cut [list $x1 $half] } \
        else                  { set tap [list $x1 $half]; set cut [list $half $x2] }
        paint_box psubdiffcont [expr {[lindex $tap 0] + 0.25}] [expr {$y1 + 0.25}] \
            [expr {[lindex $tap 1] - 0.25}] [expr {$y2 - 0.25}]
        paint_box viali [expr {[lindex $cut 0] + 0.25}] [expr {$y1 + 0.25}] \
            [expr {[lindex $cut 1] - 0.25}] [expr {$y2 - 0.25}]
    } else {
        set half [expr {($y1 + $y2) / 2.0}]
        if {$inner_half eq "high"} { set tap [list $half $y2]; set cut [list $y1 $half] } \
        else                  { set tap [list $y1 $half]; set cut [list $half $y2] }
        set left  [expr {$x1 + $ring_width + 0.25}]
        set right [expr {$x2 - $ring_width - 0.25}]
        paint_box psubdiffcont $left [expr {[lindex $tap 0] + 0.25}] \
            $right [expr {[lindex $tap 1] - 0.25}]
        paint_box viali $left [expr {[lindex $cut 0] + 0.25}] \
            $right [expr {[lindex $cut 1] - 0.25}]
    }
}

ring_band $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top high
ring_band [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top low
ring_band $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}] high
ring_band $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top low

# ---------------------------------------------------------------- VSS stubs
# The dummies and the foot of the lower half run their stubs on into the ring.
foreach {side n} {top 0 bottom 0 top 7 top 9 bottom 9} {
    set x [unit_centre $n]
    paint_box metal1 [expr {$x - $stub_width / 2}] [level $side $stub_reach] \
        [expr {$x + $stub_width / 2}] [level $side [expr {$ring_clear + $ring_width / 2}]]
}

# ---------------------------------------------------------------- port risers
lassign [track_span top 2] track_low track_high
set riser_top [level top $riser_reach]

# VOUT from the head of XRA1
set x [unit_centre 1]
set vout_riser [list [expr {$x - $stub_width / 2}] $track_low [expr {$x + $stub_width / 2}] $riser_top]
paint_box metal2 {*}$vout_riser
paint_box via1 [expr {$x - $stub_width / 2}] $track_low [expr {$x + $stub_width / 2}] $track_high

# VFB from the middle of its join
set x [expr {([unit_centre 3] + [unit_centre 4]) / 2}]
set vfb_riser [list [expr {$x - $stub_width / 2}] $track_low [expr {$x + $stub_width / 2}] $riser_top]
paint_box metal2 {*}$vfb_riser

# ---------------------------------------------------------------- ports
proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

set label_low [level top [expr {$ring_clear + $ring_width}]]
port_label VOUT metal2 [lindex $vout_riser 0] $label_low [lindex $vout_riser 2] $riser_top
port_label VFB  metal2 [lindex $vfb_riser 0]  $label_low [lindex $vfb_riser 2]  $riser_top
port_label VSS  metal1 $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top

# ---------------------------------------------------------------- output
save husreg_div
gds write husreg_div.gds
quit -noprompt
