# ============================================================================
# husreg_ca.tcl    correction amplifier layout, common-centroid pair
# ============================================================================
#
# The input pair MP2/MP3 is drawn as four 12.5/4 units per side in two rows,
# ABBA over BAAB, with full-size dummies at both ends of each row and a row of
# 2/4 dummies above and below, all in one n-well on the tail node. The folding
# sinks MN1/MN2 are interdigitated ABBA and the clamp pair MN10/MN11 is
# ABBABAAB. The divider mirrors MP4/MP8 with their outputs MP6/MP10, and the
# cascodes MP5/MP9 with MP7/MP11, share the pattern ABAB ab BABA: both inputs
# have one centroid and the two outputs sit side by side at its middle. The
# clamp mirrors MP12/MP13 and MP15/MP16 are ABBA, the x4 copies MN14 and MP19
# have their diode in the middle, and MN6/MN8 and MN16/MN17 sit side by side.
# Each of these groups has dummies at its ends.
#
# Every unit is a kit device with its source on the left. Rows are stacked
# with a channel under each: the gate tracks of the row below, then the
# source and drain tracks of the row above, on metal2. Stubs on metal1 go up
# from the gates and down from the diffusions, so no wire crosses a device,
# and metal1 trunks at the left join each net's tracks. The MIM array sits on
# top with its bottom plates on one metal3 sheet.

# ---------------------------------------------------------------- drawing
proc grid {value} { expr {round($value * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stub {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# ---------------------------------------------------------------- units
# Kit devices, one cell per size. The offsets place the diffusion's lower
# left corner: a pfet carries its own n-well around it.
array set model {
    nfet sky130_fd_pr__nfet_01v8     nlvt sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8     plvt sky130_fd_pr__pfet_01v8_lvt
}
set count 0
proc unit_cell {kind w l} {
    global model count cells
    if {![info exists cells($kind,$w,$l)]} {
        box 0 0 0 0
        incr count
        magic::gencell sky130::$model($kind) proto$count \
            w $w l $l nf 1 guard 0 topc 1 botc 0
        set cells($kind,$w,$l) [instance list celldef proto$count]
        delete
    }
    return $cells($kind,$w,$l)
}

proc place {kind w l x y} {
    if {[string index $kind 0] eq "p"} {
        set x [expr {$x - 0.18}]
        set y [expr {$y - 0.31}]
    } else {
        set y [expr {$y - 0.13}]
    }
    box 0 0 0 0
    getcell [unit_cell $kind $w $l] child ll parent [grid $x]um [grid $y]um
}

# gate contact height above the diffusion
proc pad_top {kind} {
    expr {[string index $kind 0] eq "p" ? 0.435 : 0.39}
}

# ---------------------------------------------------------------- rows
set x_row   22.0
set gap     0.5
set pitch   0.6

# A row is placed from x_row with its diffusions' bottoms at y. Units are
# {kind w l gate drain source}, {dummy kind w l} tied to the tap, or
# {space d}. Gate and diffusion pins are returned for the channels.
proc row {y y_tap units} {
    global x_row gap
    set x $x_row
    set gates {}
    set diffusions {}
    set top $y
    foreach entry $units {
        if {[lindex $entry 0] eq "space"} {
            set x [expr {$x + [lindex $entry 1]}]
            continue
        }
        if {[lindex $entry 0] eq "dummy"} {
            lassign $entry - kind w l
        } else {
            lassign $entry kind w l gate drain source
        }
        place $kind $w $l $x $y
        set right [expr {$x + $l + 0.58}]
        set pad [expr {$y + $w + [pad_top $kind]}]
        set middle [expr {($x + $right) / 2}]
        if {[lindex $entry 0] eq "dummy"} {
            rect metal1 [expr {$x + 0.03}] $y [expr {$right - 0.03}] $pad
            stub $middle [expr {$y_tap - 0.145}] [expr {$y + 0.1}]
            rect viali [expr {$middle - 0.085}] [expr {$y_tap - 0.085}] \
                [expr {$middle + 0.085}] [expr {$y_tap + 0.085}]
        } else {
            lappend gates [list $gate $middle $pad]
            lappend diffusions [list $source [expr {$x + 0.145}] $y]
            lappend diffusions [list $drain [expr {$right - 0.145}] $y]
        }
        set top [expr {max($top, $pad)}]
        set x [expr {$right + $gap}]
    }
    return [list $gates $diffusions $top [expr {$x - $gap}]]
}

# substrate or n-well tap under a row, with its rail stub at the left end
proc tap {kind y x1 x2} {
    if {$kind eq "n"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    set x [expr {$x1 + 0.5}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    return $x
}

# ---------------------------------------------------------------- nets
# trunk order, left to right
set trunk_nets {
    VIN VSS INP INN OUT PBIAS NBIAS NCAS PCAS RUN
    tail fa fb da db ya yb yo yc e za zb
    ct hd ld hy ly hw lw lv
}
set i 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {1.0 + 0.6 * $i}]
    set trunk_low($net) 1e9
    set trunk_high($net) -1e9
    incr i
}

# a metal2 track from the net's trunk to its farthest pin
proc track {net y xs} {
    global trunk_x trunk_low trunk_high
    if {![llength $xs]} { error "track $net has no pins" }
    set x_end [tcl::mathfunc::max {*}$xs]
    rect metal2 [expr {$trunk_x($net) - 0.2}] [expr {$y - 0.13}] [expr {$x_end + 0.2}] [expr {$y + 0.13}]
    via1 $trunk_x($net) $y
    foreach x $xs { via1 $x $y }
    set trunk_low($net) [expr {min($trunk_low($net), $y)}]
    set trunk_high($net) [expr {max($trunk_high($net), $y)}]
}

# stubs from one net's pins to its track; the offsets move each end onto
# the pin's pad and the track's via
proc join_pins {net pins y_track pin_offset track_offset} {
    set xs {}
    foreach pin $pins {
        lassign $pin pin_net x y_pin
        if {$pin_net ne $net} { continue }
        set y1 [expr {$y_pin + $pin_offset}]
        set y2 [expr {$y_track + $track_offset}]
        stub $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
        lappend xs $x
    }
    track $net $y_track $xs
}

# ---------------------------------------------------------------- floorplan
# Each row: name, kind, tap net, gate tracks above, diffusion tracks below,
# units. Track order is bottom to top.
set A_pair  {plvt 12.5 4 INP fa tail}
set B_pair  {plvt 12.5 4 INN fb tail}
set D_pair  {dummy plvt 12.5 4}
set D_edge  {dummy plvt 2 4}
set sinkA   {nfet 6 16 NBIAS fa VSS}
set sinkB   {nfet 6 16 NBIAS fb VSS}
set clampA  {nlvt 10 1 OUT hd ct}
set clampB  {nlvt 10 1 INP ld ct}
set mirA    {pfet 2 8 da ya VIN}
set mirB    {pfet 2 8 db yb VIN}
set mirAo   {pfet 2 8 da yo VIN}
set mirBo   {pfet 2 8 db yc VIN}
set casA    {pfet 4 2 PCAS da ya}
set casB    {pfet 4 2 PCAS db yb}
set casAo   {pfet 4 2 PCAS OUT yo}
set casBo   {pfet 4 2 PCAS e yc}
set sinkH   {nfet 2 1 hw OUT VSS}
set sourceL {pfet 1 2 lv OUT VIN}

set rows [list \
    [list N1 n VSS {NBIAS OUT INP} {VSS fa fb hd ld ct} [list \
        {dummy nfet 6 1} $sinkA $sinkB $sinkB $sinkA {dummy nfet 6 1} {space 1} \
        {dummy nlvt 10 1} $clampA $clampB $clampB $clampA \
        $clampB $clampA $clampA $clampB {dummy nlvt 10 1}]] \
    [list N2 n VSS {NCAS NBIAS e hw lw} {fa da fb db za e zb OUT ct VSS hy ly hw lw lv} [list \
        {nfet 4 2 NCAS da fa} {nfet 4 2 NCAS db fb} {space 1} \
        {nfet 4 2 NCAS e za} {nfet 4 2 NCAS OUT zb} {space 1} \
        {nfet 2 2 NBIAS ct VSS} {nfet 2 2 NBIAS ct VSS} \
        {nfet 2.45 2 NBIAS hy VSS} {nfet 2.8 2 NBIAS ly VSS} {space 1} \
        {dummy nfet 2 1} {nfet 2 8 e za VSS} {nfet 2 8 e zb VSS} {dummy nfet 2 1} \
        {space 1} {dummy nfet 2 1} $sinkH $sinkH {nfet 2 1 hw hw VSS} $sinkH $sinkH \
        {dummy nfet 2 1} {space 1} {dummy nfet 2 1} \
        {nfet 2 1 lw lw VSS} {nfet 2 1 lw lv VSS} {dummy nfet 2 1}]] \
    [list DB w tail {} {tail} [list $D_edge $D_edge $D_edge $D_edge $D_edge $D_edge]] \
    [list PA w tail {INP INN} {tail fa fb} [list \
        $D_pair $A_pair $B_pair $B_pair $A_pair $D_pair]] \
    [list PB w tail {INP INN} {tail fa fb} [list \
        $D_pair $B_pair $A_pair $A_pair $B_pair $D_pair]] \
    [list DT w tail {} {tail} [list $D_edge $D_edge $D_edge $D_edge $D_edge $D_edge]] \
    [list P1 p VIN {da db} {VIN ya yb yo yc} [list \
        {dummy pfet 2 1} $mirA $mirB $mirA $mirB $mirAo $mirBo \
        $mirB $mirA $mirB $mirA {dummy pfet 2 1}]] \
    [list P2 p VIN {PCAS PBIAS RUN lv} {da ya db yb OUT yo e yc tail VIN VSS lv} [list \
        {dummy pfet 4 1} $casA $casB $casA $casB $casAo $casBo \
        $casB $casA $casB $casA {dummy pfet 4 1} {space 1} \
        {pfet 4 2 PBIAS tail VIN} {pfet 4 2 PBIAS tail VIN} {space 1} \
        {pfet 2 0.5 RUN VSS tail} {space 1} \
        {dummy pfet 1 1} $sourceL $sourceL {pfet 1 2 lv lv VIN} $sourceL $sourceL \
        {dummy pfet 1 1}]] \
    [list P3 p VIN {hd ld ct} {VIN hd hy ld ly hw lw} [list \
        {dummy plvt 4 1} {plvt 4 8 hd hd VIN} {plvt 4 8 hd hy VIN} \
        {plvt 4 8 hd hy VIN} {plvt 4 8 hd hd VIN} {dummy plvt 4 1} {space 1} \
        {dummy plvt 4 1} {plvt 4 8 ld ld VIN} {plvt 4 8 ld ly VIN} \
        {plvt 4 8 ld ly VIN} {plvt 4 8 ld ld VIN} {dummy plvt 4 1} {space 1} \
        {plvt 4 1 ct hw hy} {plvt 4 1 ct lw ly}]] \
]

# ---------------------------------------------------------------- build
# start from an empty cell, never from the last run's file
file delete -force husreg_ca.mag
load husreg_ca -silent

set y 0.0
set below_gates {}
set below_tracks {}
set right_edge 0.0
foreach entry $rows {
    lassign $entry name kind tap_net gate_tracks diffusion_tracks units

    # channel: gate tracks of the row below, then this row's diffusion tracks
    set track_y {}
    set position [expr {$y + 0.45}]
    foreach net [concat $below_tracks $diffusion_tracks] {
        lappend track_y $position
        set position [expr {$position + $pitch}]
    }
    set y_tap [expr {$position - $pitch + 0.75}]
    set y_row [expr {$y_tap + 0.8}]

    lassign [row $y_row $y_tap $units] gates diffusions top x_end
    set x_tap [tap $kind $y_tap [expr {$x_row - 1.5}] [expr {$x_end + 0.5}]]
    lappend diffusions [list $tap_net $x_tap [expr {$y_tap + 0.045}]]
    set row_top($name) $top
    set row_tap($name) $y_tap
    set row_end($name) [expr {$x_end + 0.5}]
    set right_edge [expr {max($right_edge, $x_end + 0.5)}]

    foreach pin $below_gates {
        if {[lindex $pin 0] ni $below_tracks} { error "no track for gate pin $pin" }
    }
    foreach pin $diffusions {
        if {[lindex $pin 0] ni $diffusion_tracks} { error "no track for $name pin $pin" }
    }

    # gate stubs of the row below
    set index 0
    foreach net $below_tracks {
        join_pins $net $below_gates [lindex $track_y $index] -0.23 0.16
        incr index
    }

    # diffusion stubs of this row
    foreach net $diffusion_tracks {
        join_pins $net $diffusions [lindex $track_y $index] 0.1 -0.16
        incr index
    }

    set below_gates $gates
    set below_tracks $gate_tracks
    set y [expr {$top + 0.15}]
}

# gate tracks of the top row
set position [expr {$y + 0.45}]
foreach net $below_tracks {
    join_pins $net $below_gates $position -0.23 0.16
    set position [expr {$position + $pitch}]
}
set core_top [expr {$position + 0.3}]

# ---------------------------------------------------------------- wells
# one n-well on tail for the pair and its dummies, one on VIN for the rest
set well_left [expr {$x_row - 1.8}]
rect nwell $well_left [expr {$row_tap(DB) - 0.55}] \
    [expr {$row_end(PA) + 0.3}] [expr {$row_top(DT) + 0.3}]
rect nwell $well_left [expr {$row_tap(P1) - 0.55}] \
    [expr {$right_edge + 0.3}] [expr {$row_top(P3) + 0.3}]

# ---------------------------------------------------------------- MIM array
# Sixteen 30 x 30 units on one metal3 sheet (VSS). The top plates are joined
# in metal4 by column and by a bar under the array, which comes down to OUT.
set y_mim [expr {$core_top + 8.0}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 proto_mim \
    w 30 l 30 nx 1 ny 1 bconnect 0 tconnect 0
set mim_cell [instance list celldef proto_mim]
delete
for {set column 0} {$column < 4} {incr column} {
    set cx [expr {15.93 + 32.0 * $column}]
    for {set line 0} {$line < 4} {incr line} {
        set cy [expr {$y_mim + 15.2 + 31.5 * $line}]
        box 0 0 0 0
        getcell $mim_cell child 0 0 parent [grid $cx]um [grid $cy]um
        if {$line > 0} {
            rect metal4 [expr {$cx - 2.73}] [expr {$cy - 31.5 + 14.5}] \
                [expr {$cx + 1.27}] [expr {$cy - 14.5}]
        }
    }
    rect metal4 [expr {$cx - 2.73}] [expr {$y_mim - 5.5}] \
        [expr {$cx + 1.27}] [expr {$y_mim + 15.2 - 14.5}]
}
set mim_right [expr {15.93 + 32.0 * 3 + 15.93}]
rect metal3 -2.0 [expr {$y_mim - 2.0}] $mim_right [expr {$y_mim + 31.5 * 3 + 30.4}]
rect metal4 [expr {$trunk_x(OUT) + 1.9}] [expr {$y_mim - 5.5}] $mim_right [expr {$y_mim - 3.5}]

# OUT: metal4 bar down to the trunk
set x $trunk_x(OUT)
set yb [expr {$y_mim - 4.5}]
via1 $x $yb
rect metal2 [expr {$x - 0.2}] [expr {$yb - 0.13}] [expr {$x + 1.5}] [expr {$yb + 0.13}]
via2 [expr {$x + 1.1}] $yb
rect metal3 [expr {$x + 0.7}] [expr {$yb - 0.2}] [expr {$x + 2.7}] [expr {$yb + 0.2}]
via3 [expr {$x + 2.3}] $yb
set trunk_high(OUT) $yb

# VSS: trunk up to the sheet
set x $trunk_x(VSS)
set yb [expr {$y_mim - 1.0}]
via1 $x $yb
rect metal2 [expr {$x - 0.2}] [expr {$yb - 0.13}] [expr {$x + 1.5}] [expr {$yb + 0.13}]
via2 [expr {$x + 1.1}] $yb
set trunk_high(VSS) $yb

# ---------------------------------------------------------------- trunks
foreach net $trunk_nets {
    set x $trunk_x($net)
    set high $trunk_high($net)
    if {$high < $core_top} { set high $core_top }
    rect metal1 [expr {$x - 0.13}] [expr {$trunk_low($net) - 0.16}] \
        [expr {$x + 0.13}] [expr {$high + 0.16}]
}

# ---------------------------------------------------------------- ports
set index 1
foreach net {VIN VSS INP INN OUT PBIAS NBIAS NCAS PCAS RUN} {
    set x $trunk_x($net)
    box [grid [expr {$x - 0.13}]]um [grid [expr {$core_top - 0.5}]]um \
        [grid [expr {$x + 0.13}]]um [grid $core_top]um
    label $net center metal1
    port make $index
    incr index
}

select top cell
save husreg_ca
gds write husreg_ca.gds
quit -noprompt
