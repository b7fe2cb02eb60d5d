#!/usr/bin/env tclsh
# ============================================================================
# corners.tcl    tests of the worst-corner ranking script
# ============================================================================

set root     [file dirname [file dirname [file normalize [info script]]]]
set script   [file join $root tools worst_corners.tcl]
set tables   [file join $root tests cases]
set tmp_base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch  [file join $tmp_base husreg-corners-[pid]]
set corners  {typical slow_cold slow_hot fast_cold fast_hot}

# Listed misses are reported and do not fail the run; one that passes does.
set misses {}

# ---------------------------------------------------------------- running
proc rank {name table rows} {
    global script tables scratch
    set out [file join $scratch $name.txt]
    set status [catch {exec tclsh $script [file join $tables $table] $out {*}$rows} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} { set code 1 }
    }
    return [dict create code $code output $output out $out]
}

# Worst value of each requested row at each corner, read independently of
# the script: the largest for max, the least for min.
proc reference_table {table rows} {
    global tables
    set handle [open [file join $tables $table]]
    gets $handle
    set worst {}
    while {[gets $handle line] >= 0} {
        lassign [split $line ,] row where value
        foreach spec $rows {
            lassign [split $spec :] name sense
            if {$name ne $row} continue
            set key [list $row [lindex $where 0]]
            if {![dict exists $worst $key]
                || ($sense eq "max" && $value > [dict get $worst $key])
                || ($sense eq "min" && $value < [dict get $worst $key])} {
                dict set worst $key $value
            }
        }
    }
    close $handle
    return $worst
}

# ---------------------------------------------------------------- checks
proc expect_worst {result first second} {
    upvar problems problems
    upvar notes notes
    if {[dict get $result code]} {
        lappend problems "exit [dict get $result code]: [dict get $result output]"
        return
    }
    set wanted "worst $first $second"
    set printed [lindex [split [dict get $result output] \n] end]
    if {$printed ne $wanted} { lappend problems "printed '$printed', expected '$wanted'" }
    set out [dict get $result out]
    if {![file exists $out]} { lappend problems "no record written"; return }
    set handle [open $out]
    set recorded [lindex [split [string trimright [read $handle] \n] \n] end]
    close $handle
    if {$recorded ne $wanted} { lappend problems "recorded '$recorded', expected '$wanted'" }
    lappend notes $printed
}

# every corner's line of the record against the reference, to the four
# digits it is written with
proc expect_record {result table rows} {
    global corners
    upvar problems problems
    set out [dict get $result out]
    if {![file exists $out]} return
    set reference [reference_table $table $rows]
    set handle [open $out]
    set lines [split [read $handle] \n]
    close $handle
    foreach corner $corners {
        set index [lsearch -regexp $lines "^\\s+$corner\\s"]
        if {$index < 0} { lappend problems "no line for $corner"; continue }
        set values [lrange [lindex $lines $index] 1 end]
        if {[llength $values] != [llength $rows]} { lappend problems "$corner: '$values'"; continue }
        foreach value $values spec $rows {
            set row [lindex [split $spec :] 0]
            set expected [dict get $reference [list $row $corner]]
            if {abs($value - $expected) > 5e-4 * abs($expected)} {
                lappend problems "$row at $corner recorded $value, expected $expected"
            }
        }
    }
}

proc expect_failure {result message} {
    upvar problems problems
    upvar notes notes
    if {[dict get $result code] == 0} { lappend problems "exit 0" }
    if {![string match *$message* [dict get $result output]]} {
        lappend problems "no message \"$message\""
    }
    if {[file exists [dict get $result out]]} { lappend problems "record written" }
    lappend notes [dict get $result output]
}

# ---------------------------------------------------------------- cases
set cases {}
proc case {name body} { lappend ::cases [list $name $body] }

set wakeup {wakeup_peak:max wakeup_settle:max}

# Each corner's worst load differs from its last one, and the rows' worst
# corners differ. The same lines in reverse order must give the same answer.
foreach table {corners_known corners_reversed} {
    case $table {
        set result [rank $name $name.csv $wakeup]
        expect_worst  $result slow_hot slow_cold
        expect_record $result $name.csv $wakeup
    }
}

case corners_least {
    set rows {wakeup_peak:min wakeup_settle:min}
    set result [rank $name corners_known.csv $rows]
    expect_worst  $result typical fast_cold
    expect_record $result corners_known.csv $rows
}

# both rows worst at fast_hot, their runners-up at slow_hot and slow_cold
case corners_same {
    set result [rank $name $name.csv $wakeup]
    expect_worst  $result fast_hot slow_hot
    expect_record $result $name.csv $wakeup
}

case corners_missing {
    expect_failure [rank $name $name.csv $wakeup] "no wakeup_settle at fast_cold"
}

case corners_garbled {
    expect_failure [rank $name $name.csv $wakeup] "unparsed line"
}

case corners_no_table {
    expect_failure [rank $name corners_absent.csv $wakeup] "no table"
}

# ---------------------------------------------------------------- runner
file mkdir $scratch
set passed 0
set failed 0
set missed 0
foreach entry $cases {
    lassign $entry name body
    set problems {}
    set notes {}
    if {[catch $body message]} { lappend problems "test error: $message" }
    set listed [expr {[lsearch -exact $misses $name] >= 0}]
    if {[llength $problems] && $listed} {
        incr missed
        puts [format "miss  %-24s %s" $name [join $problems "; "]]
    } elseif {[llength $problems]} {
        incr failed
        puts [format "FAIL  %-24s %s" $name [join $problems "; "]]
    } elseif {$listed} {
        incr failed
        puts [format "FAIL  %-24s passes but is listed as a miss" $name]
    } else {
        incr passed
        puts [format "pass  %-24s %s" $name [join $notes ", "]]
    }
}
file delete -force $scratch

puts "tests: $passed passed, $failed failed, $missed missed"
exit [expr {$failed > 0}]
