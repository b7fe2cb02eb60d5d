# ============================================================================
# husreg_bias.tcl    bias block layout, interdigitated mirrors
# ============================================================================
# The nfet mirror is drawn as 2/2 units in one row, D A B A C A A B A D, where
# A is the IBIAS diode XMN0 (five units), B is XMN1 (two) and C is XMN3. The
# B units have their centroid at the middle of the row, and the A units are
# a tenth of a pitch from it. The pfet mirror is 4/2 units, D A B A D, with
# A the PBIAS diode XMP1 and B its copy XMP2, both centred. D is a dummy tied
# off on the rail of its row. The long diodes XMN2 and XMP3 stand at the
# right-hand end of their rows, and the pfets share one n-well on VIN.
#
# Every unit has its source on the left. Source and drain stubs run down on
# metal1 to metal2 tracks under their row, gate stubs run up to one track
# above it, and the tracks end on metal1 trunks at the left, one for each
# port. Tap strips under both rows are joined to every stub of their rail.

drc off

# A .mag left by an earlier run would be read back by load.
file delete -force husreg_bias.mag
load husreg_bias

# ---------------------------------------------------------------- dimensions
set nfet_pitch   3.0
set pfet_pitch   3.2
set diode_gap    0.8
set pfet_row_y   7.4
set pfet_well    4.81

set stub_width   0.23
set track_height 0.3
set track_pitch  0.7
set track_first  1.4
set gate_reach   0.68
set track_end    0.2

set trunk_first  1.0
set trunk_pitch  0.8
set trunk_width  0.32

# ---------------------------------------------------------------- helpers
proc um {value} { format %.3fum $value }

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc stub {x y1 y2} {
    global stub_width
    paint_box metal1 [expr {$x - $stub_width / 2}] $y1 [expr {$x + $stub_width / 2}] $y2
}

proc via1 {x y} {
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mcon {x y} {
    paint_box viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# ---------------------------------------------------------------- devices
# Offsets from the lower left corner of each kit cell drawn with guard 0:
# width, source, drain and gate centres, diffusion bottom and top, and the
# gate pad's bottom and top. A 4/2 pfet's own n-well reaches pfet_well.
array set shape {
    n22 {2.58 0.145 2.435 1.29 0.13 2.13 2.29  2.52}
    p42 {2.94 0.325 2.615 1.47 0.31 4.31 4.515 4.745}
    n18 {8.58 0.145 8.435 4.29 0.13 1.13 1.29  1.52}
    p18 {8.94 0.325 8.615 4.47 0.31 1.31 1.515 1.745}
}
array set generator {
    n22 {sky130_fd_pr__nfet_01v8 w 2 l 2}
    p42 {sky130_fd_pr__pfet_01v8 w 4 l 2}
    n18 {sky130_fd_pr__nfet_01v8 w 1 l 8}
    p18 {sky130_fd_pr__pfet_01v8 w 1 l 8}
}

# Places one device and returns its pins as {net x} lists: source, drain
# and gate. A dummy is covered in metal1 and has its source pin only.
proc device {name size x y gate drain source} {
    global shape generator
    lassign $shape($size) width s_x d_x g_x diff_low diff_high pad_low pad_high
    lassign $generator($size) model
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$model $name {*}[lrange $generator($size) 1 end] \
        nf 1 guard 0 topc 1 botc 0
    if {$gate eq "dummy"} {
        paint_box metal1 [expr {$x + $s_x - 0.115}] [expr {$y + $diff_low}] \
            [expr {$x + $d_x + 0.115}] [expr {$y + $pad_high}]
        return [list [list $source [expr {$x + $s_x}]]]
    }
    return [list [list $source [expr {$x + $s_x}]] [list $drain [expr {$x + $d_x}]] \
        [list $gate [expr {$x + $g_x}]]]
}

# ---------------------------------------------------------------- rows
#          name    size  gate   drain  source
set nfet_row {
    XDN1   n22   dummy  VSS    VSS
    XMN0_1 n22   IBIAS  IBIAS  VSS
    XMN1_1 n22   IBIAS  PBIAS  VSS
    XMN0_2 n22   IBIAS  IBIAS  VSS
    XMN3   n22   IBIAS  PCAS   VSS
    XMN0_3 n22   IBIAS  IBIAS  VSS
    XMN0_4 n22   IBIAS  IBIAS  VSS
    XMN1_2 n22   IBIAS  PBIAS  VSS
    XMN0_5 n22   IBIAS  IBIAS  VSS
    XDN2   n22   dummy  VSS    VSS
}
set pfet_row {
    XDP1   p42   dummy  VIN    VIN
    XMP1_1 p42   PBIAS  PBIAS  VIN
    XMP2   p42   PBIAS  NCAS   VIN
    XMP1_2 p42   PBIAS  PBIAS  VIN
    XDP2   p42   dummy  VIN    VIN
}

# A row of units with its long diode after it. Returns the pins for the
# stubs below and above the row, and the row's right edge.
proc draw_row {devices pitch y diode_name diode_size diode_nets} {
    global shape diode_gap
    set below {}
    set above {}
    set x 0.0
    foreach {name size gate drain source} $devices {
        set pins [device $name $size $x $y $gate $drain $source]
        foreach pin [lrange $pins 0 1] { lappend below $pin }
        if {[llength $pins] == 3} { lappend above [lindex $pins 2] }
        set right [expr {$x + [lindex $shape($size) 0]}]
        set x [expr {$x + $pitch}]
    }
    set x [expr {$right + $diode_gap}]
    lassign $diode_nets drain source
    set pins [device $diode_name $diode_size $x $y $drain $drain $source]
    foreach pin [lrange $pins 0 1] { lappend below $pin }

    # gate pad on to the drain contact
    lassign $shape($diode_size) width s_x d_x g_x diff_low diff_high pad_low pad_high
    paint_box metal1 [expr {$x + $d_x - 0.435}] [expr {$y + $diff_low}] \
        [expr {$x + $d_x + 0.115}] [expr {$y + $pad_high}]
    return [list $below $above [expr {$x + $width}]]
}

lassign [draw_row $nfet_row $nfet_pitch 0.0 XMN2 n18 {NCAS VSS}] \
    nfet_below nfet_above nfet_right
lassign [draw_row $pfet_row $pfet_pitch $pfet_row_y XMP3 p18 {PCAS VIN}] \
    pfet_below pfet_above pfet_right

# ---------------------------------------------------------------- n-well and taps
set pfet_top [expr {$pfet_row_y + $pfet_well}]
paint_box nwell 0 [expr {$pfet_row_y - 0.85}] $pfet_right $pfet_top

# A strip under each row, on local interconnect, with a contact under every
# stub of the row's rail.
proc tap_strip {diffusion contact y x1 x2} {
    paint_box $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    paint_box $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    paint_box locali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
}

set nfet_tap_y -0.6
set pfet_tap_y [expr {$pfet_row_y - 0.4}]
tap_strip psubdiff psubdiffcont $nfet_tap_y -0.1 [expr {$nfet_right + 0.1}]
tap_strip nsubdiff nsubdiffcont $pfet_tap_y 0.2 [expr {$pfet_right - 0.2}]

# ---------------------------------------------------------------- trunks
# left to right
set trunk_nets {VIN PCAS NCAS PBIAS IBIAS VSS}
set count [llength $trunk_nets]
for {set i 0} {$i < $count} {incr i} {
    set trunk_x([lindex $trunk_nets $i]) [expr {-$trunk_first - ($count - 1 - $i) * $trunk_pitch}]
}

# ---------------------------------------------------------------- tracks
# One metal2 track for each net under a row, numbered from the row down,
# and one gate track above it.
proc track {net y xs} {
    global trunk_x track_height track_end
    set x_end [expr {[tcl::mathfunc::max {*}$xs] + $track_end}]
    paint_box metal2 [expr {$trunk_x($net) - 0.16}] [expr {$y - $track_height / 2}] \
        $x_end [expr {$y + $track_height / 2}]
    via1 $trunk_x($net) $y
    foreach x $xs { via1 $x $y }
}

proc track_level {row_y index} {
    global track_first track_pitch
    expr {$row_y - $track_first - $index * $track_pitch}
}

# The long diodes have the diffusion bottom of their row's units.
proc stubs_down {pins row_y size order rail tap_y} {
    global shape
    set diff_low [lindex $shape($size) 4]
    foreach pin $pins {
        lassign $pin net x
        set y [track_level $row_y [lsearch -exact $order $net]]
        stub $x [expr {$y - 0.16}] [expr {$row_y + $diff_low + 0.1}]
        if {$net eq $rail} { mcon $x $tap_y }
        dict lappend xs $net $x
    }
    dict for {net list} $xs {
        track $net [track_level $row_y [lsearch -exact $order $net]] $list
    }
}

proc stubs_up {pins row_y size track_y} {
    global shape
    set pad_low [lindex $shape($size) 6]
    foreach pin $pins {
        lassign $pin net x
        stub $x [expr {$row_y + $pad_low + 0.05}] [expr {$track_y + 0.16}]
        lappend xs $x
    }
    track $net $track_y $xs
}

set nfet_order {VSS IBIAS PBIAS PCAS NCAS}
set pfet_order {VIN PBIAS NCAS PCAS}
stubs_down $nfet_below 0.0 n22 $nfet_order VSS $nfet_tap_y
stubs_down $pfet_below $pfet_row_y p42 $pfet_order VIN $pfet_tap_y

set nfet_gate_y [expr {[lindex $shape(n22) 7] + $gate_reach}]
set pfet_gate_y [expr {$pfet_row_y + [lindex $shape(p42) 7] + $gate_reach}]
stubs_up $nfet_above 0.0 n22 $nfet_gate_y
stubs_up $pfet_above $pfet_row_y p42 $pfet_gate_y

# ---------------------------------------------------------------- ports
set trunk_low  [expr {[track_level 0.0 [expr {[llength $nfet_order] - 1}]] - 0.3}]
set trunk_high [expr {$pfet_gate_y + 0.3}]

foreach net {VIN VSS IBIAS PBIAS NCAS PCAS} {
    set x $trunk_x($net)
    paint_box metal1 [expr {$x - $trunk_width / 2}] $trunk_low [expr {$x + $trunk_width / 2}] $trunk_high
    box [um [expr {$x - $trunk_width / 2}]] [um $trunk_low] [um [expr {$x + $trunk_width / 2}]] [um $trunk_high]
    label $net c metal1
    port make
}

# ---------------------------------------------------------------- output
save husreg_bias
gds write husreg_bias.gds
quit -noprompt
