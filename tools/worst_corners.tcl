#!/usr/bin/env tclsh
# ============================================================================
# worst_corners.tcl    two worst corners of an event from a sign-off table
# ============================================================================
# tclsh tools/worst_corners.tcl VALUES.CSV OUT ROW:max|min ...
#
# Each ROW is judged at its own worst corner, max for a figure held below a
# limit and min for one held above. The first ROW names the first corner;
# the second corner is the worst of the next ROW at another corner, or of
# the first ROW again when every ROW points at the same one.

proc fail {message} {
    puts stderr "worst_corners: $message"
    exit 1
}

if {[llength $argv] < 3} { fail "usage: VALUES.CSV OUT ROW:max|min ..." }
lassign $argv csv out
set rows {}
foreach spec [lrange $argv 2 end] {
    if {![regexp {^([a-z0-9_]+):(max|min)$} $spec -> row sense]} { fail "bad row '$spec'" }
    lappend rows $row $sense
}
if {![file readable $csv]} { fail "no table $csv" }

# ---------------------------------------------------------------- read
set handle [open $csv]
gets $handle header
if {$header ne "row,where,value,unit,netlist"} { fail "unexpected header '$header'" }
set table [dict create]
while {[gets $handle line] >= 0} {
    if {$line eq ""} continue
    set fields [split $line ,]
    if {[llength $fields] != 5} { fail "unparsed line '$line'" }
    lassign $fields row where value
    if {![dict exists $rows $row]} continue
    if {![string is double -strict $value]} { fail "no number in '$line'" }
    set corner [lindex $where 0]
    if {[lsearch -exact $where sample] >= 0 || [lsearch -exact $where mismatch] >= 0} continue
    set sense [dict get $rows $row]
    set key [list $row $corner]
    if {![dict exists $table $key]
        || ($sense eq "max" && $value > [dict get $table $key])
        || ($sense eq "min" && $value < [dict get $table $key])} {
        dict set table $key $value
    }
}
close $handle

# ---------------------------------------------------------------- rank
set corners {typical slow_cold slow_hot fast_cold fast_hot}
set ranked {}
foreach {row sense} $rows {
    set entries {}
    foreach corner $corners {
        if {![dict exists $table [list $row $corner]]} { fail "no $row at $corner" }
        lappend entries [list $corner [dict get $table [list $row $corner]]]
    }
    set order [expr {$sense eq "max" ? "-decreasing" : "-increasing"}]
    lappend ranked $row [lsort -real -index 1 $order $entries]
}

set first [lindex [dict get $ranked [lindex $rows 0]] 0 0]
set second ""
foreach {row list} [lrange $ranked 2 end] {
    if {[lindex $list 0 0] ne $first} {
        set second [lindex $list 0 0]
        break
    }
}
if {$second eq ""} {
    set second [lindex [dict get $ranked [lindex $rows 0]] 1 0]
}

# ---------------------------------------------------------------- record
set handle [open $out w]
puts $handle "# Written by tools/worst_corners.tcl from [file tail $csv]; do not edit."
puts $handle [format "# %-10s %s" corner [join [dict keys $rows] " "]]
foreach corner $corners {
    set line [format "  %-10s" $corner]
    foreach {row sense} $rows { append line [format " %12.4g" [dict get $table [list $row $corner]]] }
    puts $handle $line
}
puts $handle "worst $first $second"
close $handle
puts "worst $first $second"
