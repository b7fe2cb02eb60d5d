# ============================================================================
# datasheet.tcl    datasheet curves from a sign-off run
# ============================================================================
# tclsh tools/datasheet.tcl ?MODEL_ROOT? ?FIGURE ...?

package require Tcl 8.6
package require json
package require csv
source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

namespace eval datasheet {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable config     signoff/husreg.toml
    variable run        [file join $root build signoff husreg]
    variable work       [file join $root build datasheet]
    variable images     [file join $root doc img]
    variable model_root [file join $run spec model]

    variable figures    {psrr loop loadsteps linesteps startup recovery dropout histogram}
    variable jobs_max   2
    variable width      640
    variable height     400
    variable size_max   60000
    variable caption_wrap 112
    variable tolerance  1e-6

    variable short_names {
        husreg_bias  bias
        husreg_ca    CA
        husreg_div   divider
        husreg_ea    EA
        husreg_pass  pass
    }
    variable colours {
        typical    #1f4e9c
        slow_cold  #2a9d3a
        slow_hot   #e07b00
        fast_cold  #8e44ad
        fast_hot   #c0392b
    }
    variable spare_colours {#555555 #17becf #bcbd22 #e377c2}

    variable records {}
    variable corners {}
}

# ============================================================================
# Readers
# ============================================================================

proc datasheet::fail {message} {
    return -code error -errorcode DATASHEET $message
}

proc datasheet::read_text {file} {
    if {![file isfile $file]} { fail "missing file $file" }
    if {[catch {open $file r} handle]} { fail "cannot read $file" }
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return [string map {\r ""} $text]
}

proc datasheet::write_text {file text} {
    set handle [open $file w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
}

interp alias {} datasheet::is_number {} model::is_number

# spec/values.csv as a list of dictionaries
proc datasheet::read_values {file} {
    set text [string trimright [read_text $file] \n]
    if {$text eq ""} { fail "$file is empty" }
    set lines [split $text \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$file: first line is not row,where,value,unit,netlist"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            fail "$file line $number: five fields expected"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || [string trim $where] eq ""} { fail "$file line $number: no row or place" }
        if {![is_number $value]} { fail "$file line $number: value \"$value\" is not a number" }
        lappend records [dict create row $row where $where value [expr {double($value)}] \
                             unit $unit netlist $netlist]
    }
    if {![llength $records]} { fail "$file holds no figures" }
    return $records
}

proc datasheet::corner_of {where} {
    return [lindex [split [string trim $where] " "] 0]
}

# values of one row by corner, corners in order of first appearance
proc datasheet::row_values {records row} {
    set result {}
    foreach record $records {
        if {[dict get $record row] eq $row} {
            dict lappend result [corner_of [dict get $record where]] [dict get $record value]
        }
    }
    if {![dict size $result]} { fail "values.csv has no row $row" }
    return $result
}

proc datasheet::row_records {records row} {
    set result {}
    foreach record $records {
        if {[dict get $record row] eq $row} { lappend result $record }
    }
    if {![llength $result]} { fail "values.csv has no row $row" }
    return $result
}

proc datasheet::run_corners {records} {
    set corners {}
    foreach record $records {
        set corner [corner_of [dict get $record where]]
        if {$corner ni $corners} { lappend corners $corner }
    }
    if {"typical" ni $corners} { fail "values.csv has no typical corner" }
    return [concat typical [lsearch -all -inline -exact -not $corners typical]]
}

# wrdata file: rows of numbers, exactly the given number of columns
proc datasheet::read_data {file columns} {
    set text [string trim [read_text $file]]
    if {$text eq ""} { fail "$file is empty" }
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            fail "$file line $number: [llength $fields] columns, $columns expected"
        }
        foreach field $fields {
            if {![is_number $field]} { fail "$file line $number: \"$field\" is not a number" }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} { fail "$file holds a single point" }
    return $rows
}

# counts per bin, keyed by the bin's lower edge, edges ascending
proc datasheet::bin_counts {values width} {
    if {![is_number $width] || $width <= 0} { fail "bin width \"$width\" is not a positive number" }
    if {![llength $values]} { fail "no values to bin" }
    set counts {}
    foreach value $values {
        if {![is_number $value]} { fail "\"$value\" is not a number" }
        dict incr counts [expr {entier(floor($value / $width))}]
    }
    set result {}
    foreach bin [lsort -integer [dict keys $counts]] {
        lappend result [expr {$bin * $width}] [dict get $counts $bin]
    }
    return $result
}

# bar tops of a stacked histogram: lower edge, then running sums over groups
proc datasheet::stack_bins {groups width} {
    set counts {}
    foreach {group values} $groups {
        dict set counts $group [bin_counts $values $width]
    }
    set edges {}
    dict for {group pairs} $counts {
        foreach {edge count} $pairs { lappend edges $edge }
    }
    set edges [lsort -real -unique $edges]
    set first [expr {entier(round([lindex $edges 0] / $width))}]
    set last  [expr {entier(round([lindex $edges end] / $width))}]
    set rows {}
    for {set bin $first} {$bin <= $last} {incr bin} {
        set edge [expr {$bin * $width}]
        set row [list $edge]
        set sum 0
        dict for {group pairs} $counts {
            foreach {lower count} $pairs {
                if {entier(round($lower / $width)) == $bin} { incr sum $count }
            }
            lappend row $sum
        }
        lappend rows $row
    }
    return $rows
}

# simple .param assignments of a deck, the last one winning as in ngspice
proc datasheet::deck_params {file} {
    set params {}
    foreach line [split [read_text $file] \n] {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> body]} continue
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*([^\s\{\}]+)(?=\s|$)} $body] {
            dict set params [string tolower $name] $value
        }
    }
    return $params
}

proc datasheet::deck_param {file name} {
    set params [deck_params $file]
    if {![dict exists $params $name] || ![is_number [dict get $params $name]]} {
        fail "$file sets no number $name"
    }
    return [dict get $params $name]
}

# "bias, CA and divider extracted, EA and pass schematic" from a cells.spice
proc datasheet::netlist_kind {file} {
    variable short_names
    set extracted {}
    set schematic {}
    set previous ""
    foreach line [split [read_text $file] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> cell]
            && [regexp "^\\*\\s+[string map {. \\.} $cell](,\\s*extracted\\M.*)?\\s*\$" $previous -> drawn]} {
            set name [expr {[dict exists $short_names $cell] ? [dict get $short_names $cell] : $cell}]
            if {$drawn ne ""} { lappend extracted $name } else { lappend schematic $name }
        }
        set previous $line
    }
    if {![llength $extracted] && ![llength $schematic]} { fail "$file names no blocks" }
    set parts {}
    if {[llength $extracted]} { lappend parts "[word_list $extracted] extracted" }
    if {[llength $schematic]} { lappend parts "[word_list $schematic] schematic" }
    return [join $parts ", "]
}

proc datasheet::word_list {words} {
    if {[llength $words] < 2} { return [join $words] }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# limits of a row, as the run's report states them
proc datasheet::row_limits {report row} {
    if {[catch {json::json2dict [read_text $report]} data]} { fail "$report is not JSON" }
    if {![dict exists $data checks spec items]} { fail "$report has no spec items" }
    foreach item [dict get $data checks spec items] {
        if {[dict get $item name] ne $row} continue
        if {![regexp {\(at least (\S+), at most ([^)\s]+)\)} [dict get $item text] -> low high]
            || ![is_number $low] || ![is_number $high]} {
            fail "$report: no limits for $row"
        }
        return [list $low $high]
    }
    fail "$report has no row $row"
}

proc datasheet::single_line {text} {
    return [join [lmap line [split [string trim $text] \n] {string trim $line}] " / "]
}

# ============================================================================
# Replayed decks
# ============================================================================

# Copies a run folder of the sign-off and writes the vectors before .endc.
proc datasheet::replay_prepare {name folder vectors columns} {
    variable run
    variable work
    set source [file join $run spec $folder]
    if {![file isdirectory $source]} { fail "missing run folder spec/$folder" }
    foreach file {run.sp cells.spice run.log} {
        if {![file isfile [file join $source $file]]} { fail "missing file spec/$folder/$file" }
    }
    set target [file join $work $name]
    file delete -force $target
    file copy $source $target
    file delete [file join $target run.log] [file join $target run.log.cmd]

    set deck [file join $target run.sp]
    set lines [split [read_text $deck] \n]
    foreach line $lines {
        if {[regexp -nocase {^\.(?:include|inc|lib)\s+"?([^"\s]+)} $line -> path]
            && ![file isfile [file join $target $path]]} {
            fail "spec/$folder/run.sp: included file $path is missing"
        }
    }
    set ends [lsearch -all -regexp $lines {^\.endc\s*$}]
    if {[llength $ends] != 1} { fail "spec/$folder/run.sp: [llength $ends] .endc lines, one expected" }
    set end [lindex $ends 0]

    # The start-up deck saves VOUT alone, so a written node that no save line
    # names is added to the last one. Saving a node leaves the solution as it is.
    set saves [lsearch -all -regexp -nocase [lrange $lines 0 $end] {^\s*save\s}]
    if {[llength $saves]} {
        set saved [string tolower [join [lmap index $saves {lindex $lines $index}]]]
        set missing {}
        foreach node [regexp -all -inline -nocase {v\([^()]+\)} $vectors] {
            if {[string first [string tolower $node] $saved] < 0 && ![regexp {\mall\M} $saved]} {
                lappend missing $node
            }
        }
        if {[llength $missing]} {
            set index [lindex $saves end]
            lset lines $index "[lindex $lines $index] [join $missing]"
        }
    }
    set lines [linsert $lines $end "wrdata replay.dat $vectors"]
    write_text $deck [join $lines \n]

    return [dict create name $name folder $folder dir $target columns $columns \
                original [file join $source run.log]]
}

# The DC sweeps of the dropout decks take minutes, so they are started first.
proc datasheet::cost {job} {
    set weights {dropout 2 startup 1}
    set bench [lindex [split [dict get $job folder] /] 0]
    return [expr {[dict exists $weights $bench] ? [dict get $weights $bench] : 0}]
}

proc datasheet::compare_cost {first second} {
    return [expr {[cost $first] - [cost $second]}]
}

proc datasheet::replay_data {name} {
    variable work
    return [file join $work $name replay.dat]
}

proc datasheet::replay_deck {name} {
    variable work
    return [file join $work $name run.sp]
}

proc datasheet::replay_figure {name figure} {
    variable work
    set log [file join $work $name run.log]
    if {![regexp -line "^$figure = (\\S+)\$" [read_text $log] -> value] || ![is_number $value]} {
        fail "$log prints no $figure"
    }
    return $value
}

# Runs the decks, at most jobs_max at a time, and stops them all on a failure.
proc datasheet::run_jobs {jobs} {
    variable jobs_max
    variable queue   $jobs
    variable running {}
    variable failure ""
    variable finished 0
    while 1 {
        while {$failure eq "" && [llength $queue] && [dict size $running] < $jobs_max} {
            set queue [lassign $queue job]
            job_start $job
        }
        if {![dict size $running]} break
        vwait [namespace current]::finished
    }
    if {$failure ne ""} { fail $failure }
}

proc datasheet::job_start {job} {
    variable running
    variable failure
    set dir [dict get $job dir]
    set log [open [file join $dir run.log] w]
    fconfigure $log -translation binary
    set here [pwd]
    cd $dir
    set status [catch {open |[list ngspice -b run.sp < /dev/null 2>@1] r} channel]
    cd $here
    if {$status} {
        close $log
        set failure "cannot start ngspice for spec/[dict get $job folder]: [single_line $channel]"
        return
    }
    fconfigure $channel -blocking 0 -translation binary
    dict set job log $log
    dict set job pid [pid $channel]
    dict set job start [clock milliseconds]
    dict set running $channel $job
    fileevent $channel readable [list [namespace current]::job_output $channel]
}

proc datasheet::job_output {channel} {
    variable running
    variable failure
    variable finished
    set job [dict get $running $channel]
    puts -nonewline [dict get $job log] [read $channel]
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    close [dict get $job log]
    dict unset running $channel
    if {$failure eq ""} {
        if {[catch {job_check $job $status $options} message]} {
            set failure $message
            dict for {other entry} $running { catch {exec kill [dict get $entry pid]} }
        } else {
            puts [format "datasheet: replayed spec/%s in %.1f s" [dict get $job folder] \
                      [expr {([clock milliseconds] - [dict get $job start]) / 1000.0}]]
        }
    }
    incr finished
}

proc datasheet::job_check {job status options} {
    variable tolerance
    set folder [dict get $job folder]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "replay of spec/$folder failed: ngspice exit code [lindex $code 2]"
        }
        fail "replay of spec/$folder failed: [lrange $code 0 2]"
    }
    set log [read_text [file join [dict get $job dir] run.log]]
    if {[regexp -line {^Error.*$} $log line]} { fail "replay of spec/$folder: $line" }
    read_data [file join [dict get $job dir] replay.dat] [dict get $job columns]

    # Every figure that the sign-off printed must come out again.
    set replayed {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set replayed $name $value
    }
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [read_text [dict get $job original]]] {
        if {![is_number $value]} continue
        if {![dict exists $replayed $name]} { fail "replay of spec/$folder printed no $name" }
        set again [dict get $replayed $name]
        if {![is_number $again]
            || abs($again - $value) > $tolerance * max(abs($value), abs($again)) + 1e-12} {
            fail "replay of spec/$folder gives $name = $again, the sign-off $value"
        }
    }
}

# ============================================================================
# Pictures
# ============================================================================

proc datasheet::gp_string {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

proc datasheet::wrap {text} {
    variable caption_wrap
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $caption_wrap} {
            lappend lines $line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc datasheet::colour {corner} {
    variable colours
    variable spare_colours
    variable corners
    if {[dict exists $colours $corner]} { return [dict get $colours $corner] }
    set index [lsearch -exact $corners $corner]
    return [lindex $spare_colours [expr {max($index, 0) % [llength $spare_colours]}]]
}

proc datasheet::plot_header {figure caption} {
    variable width
    variable height
    variable work
    set png [file join $work plot ds_$figure.png]
    return [join [list \
        "set terminal pngcairo size $width,$height noenhanced font 'sans,9' background rgb 'white'" \
        "set output [gp_string $png]" \
        "set encoding utf8" \
        "set grid lc rgb '#d9d9d9'" \
        "set key box lc rgb '#999999' opaque samplen 2.5 font ',8'" \
        "set label 100 [gp_string [wrap $caption]] at screen 0.012, screen 0.075 left font ',7.5'" \
        ""] \n]
}

# Runs gnuplot on the figure's script; any output on stderr is a failure.
proc datasheet::render {figure script} {
    variable work
    variable width
    variable height
    variable size_max
    set gp  [file join $work plot $figure.gp]
    set png [file join $work plot ds_$figure.png]
    file delete $png
    write_text $gp $script
    if {[catch {exec gnuplot $gp} message]} {
        file delete $png
        fail "gnuplot failed on $gp: [single_line $message]"
    }
    check_png $png $width $height $size_max
}

proc datasheet::check_png {file width height size_max} {
    if {![file isfile $file]} { fail "gnuplot wrote no $file" }
    set size [file size $file]
    if {$size >= $size_max} { fail "$file is $size bytes, limit $size_max" }
    set handle [open $file rb]
    set head [read $handle 24]
    close $handle
    if {[string length $head] < 24 || [string range $head 0 7] ne "\x89PNG\r\n\x1a\n"} {
        fail "$file is not a PNG"
    }
    binary scan [string range $head 16 23] II actual_width actual_height
    if {$actual_width != $width || $actual_height != $height} {
        fail "$file is ${actual_width}x$actual_height, ${width}x$height expected"
    }
}

proc datasheet::transistors {kind} {
    return "Transistors ($kind)"
}

proc datasheet::replayed_run {} {
    variable config
    return "Replayed decks of signoff run $config."
}

proc datasheet::kind_of_replays {names} {
    set kinds [lsort -unique [lmap name $names {netlist_kind [file join [file dirname [replay_deck $name]] cells.spice]}]]
    if {[llength $kinds] != 1} { fail "the decks of [join $names {, }] have different netlists" }
    return [lindex $kinds 0]
}

# ============================================================================
# Figures
# ============================================================================
# Each figure has a plan, which checks its inputs and lists the decks to
# replay, and a plot, which writes the picture and returns its caption.

proc datasheet::model_file {corner file} {
    variable model_root
    set dir [file join $model_root $corner]
    if {![file isdirectory $dir]} { fail "missing model folder $dir" }
    return [file join $dir $file]
}

# ---------------------------------------------------------------- PSRR
proc datasheet::plan_psrr {} {
    variable corners
    read_data [model_file typical psrr_model.dat] 2
    if {[string trim [read_text [model_file typical husreg.params]]] eq ""} {
        fail "[model_file typical husreg.params] is empty"
    }
    foreach corner $corners {
        read_data [model_file $corner psrr_transistors.dat] 2
        netlist_kind [model_file $corner cells.spice]
    }
    deck_param [model_file typical psrr_transistors.sp] vdd
    deck_param [model_file typical psrr_transistors.sp] iload
    return {}
}

proc datasheet::plot_psrr {} {
    variable corners
    variable config
    set kinds [lsort -unique [lmap corner $corners {netlist_kind [model_file $corner cells.spice]}]]
    if {[llength $kinds] != 1} { fail "the model folders have different netlists" }
    set deck [model_file typical psrr_transistors.sp]
    set vin  [deck_param $deck vdd]
    set load [expr {1000 * [deck_param $deck iload]}]
    set caption [format "Verilog-A model (parameters from block runs) and %s at typical, transistors\
        alone at the other corners, %g V input, %g mA, 100 pF. Model bench of signoff run %s." \
        [string tolower [transistors [lindex $kinds 0]] 0 0] $vin $load $config]

    set plots {}
    foreach corner [lrange $corners 1 end] {
        lappend plots "[gp_string [model_file $corner psrr_transistors.dat]] using 1:(-\$2) with lines\
            lw 1 lc rgb '[colour $corner]' title [gp_string "transistors, $corner"]"
    }
    lappend plots "[gp_string [model_file typical psrr_transistors.dat]] using 1:(-\$2) with lines\
        lw 2.5 lc rgb '[colour typical]' title 'transistors, typical'"
    lappend plots "[gp_string [model_file typical psrr_model.dat]] using 1:(-\$2) with lines\
        lw 2 dt 2 lc rgb '#000000' title 'model, typical'"
    render psrr "[plot_header psrr $caption]
set title 'Power-supply rejection'
set bmargin 6
set logscale x
set xrange \[10:1e7\]
set format x '%.0s%c'
set xlabel 'Frequency (Hz)'
set ylabel 'PSRR (dB)'
set key bottom left
plot [join $plots ", \\\n     "]
"
    return $caption
}

# ---------------------------------------------------------------- loop gain
proc datasheet::plan_loop {} {
    set vectors {db(t_gate) 180/pi*cph(t_gate)}
    return [list \
        [replay_prepare loop_0ma  loop/typical_iload_0.0_vdd_1.6  $vectors 4] \
        [replay_prepare loop_20ma loop/typical_iload_0.02_vdd_1.6 $vectors 4]]
}

proc datasheet::plot_loop {} {
    set vin [deck_param [replay_deck loop_0ma] vdd]
    set caption [format "%s, typical, %g V input, 0 and 20 mA, 100 pF, every loop broken at the pass gate.\
        %s" [transistors [kind_of_replays {loop_0ma loop_20ma}]] $vin [replayed_run]]
    set light [gp_string [replay_data loop_0ma]]
    set heavy [gp_string [replay_data loop_20ma]]
    render loop "[plot_header loop $caption]
set multiplot layout 2,1 margins 0.11,0.97,0.2,0.93 spacing 0,0.03 title 'Loop gain at the pass gate'
set logscale x
set autoscale xfix
set format x ''
set ylabel 'Magnitude (dB)'
set key top right
plot $light using 1:2 with lines lw 2 lc rgb '#1f4e9c' title '0 mA', \\
     $heavy using 1:2 with lines lw 2 lc rgb '#c0392b' title '20 mA', \\
     0 with lines lc rgb '#666666' dt 2 notitle
unset label 100
set format x '%.0s%c'
set xlabel 'Frequency (Hz)'
set ylabel 'Phase (deg)'
set key off
plot $light using 3:4 with lines lw 2 lc rgb '#1f4e9c' notitle, \\
     $heavy using 3:4 with lines lw 2 lc rgb '#c0392b' notitle
unset multiplot
"
    return $caption
}

# ---------------------------------------------------------------- load steps
proc datasheet::plan_loadsteps {} {
    foreach label {2_20 20_2 0_20 20_0} {
        read_data [model_file typical steps_model_$label.dat] 2
    }
    read_data [model_file typical loadstep_transistors.dat] 2
    netlist_kind [model_file typical cells.spice]
    deck_param [model_file typical steps_model_2_20.sp] vdd
    return {}
}

proc datasheet::plot_loadsteps {} {
    variable config
    set vin [deck_param [model_file typical steps_model_2_20.sp] vdd]
    set caption [format "Verilog-A model (parameters from block runs) and %s for 2 to 20 mA,\
        typical, %g V input, 1 \u00b5s edges from 20 \u00b5s, 100 pF. Model bench of signoff run %s." \
        [string tolower [transistors [netlist_kind [model_file typical cells.spice]]] 0 0] $vin $config]
    set plots {}
    foreach {label title colour} {
        2_20  {model, 2 to 20 mA}   #1f4e9c
        20_2  {model, 20 to 2 mA}   #2a9d3a
        0_20  {model, 0 to 20 mA}   #8e44ad
        20_0  {model, 20 to 0 mA}   #e07b00
    } {
        lappend plots "[gp_string [model_file typical steps_model_$label.dat]] using (\$1*1e6):(\$2*1e3)\
            with lines lw 1.5 lc rgb '$colour' title [gp_string $title]"
    }
    lappend plots "[gp_string [model_file typical loadstep_transistors.dat]] using (\$1*1e6):(\$2*1e3)\
        with lines lw 1.5 lc rgb '#000000' title 'transistors, 2 to 20 mA, back at 60 \u00b5s'"
    render loadsteps "[plot_header loadsteps $caption][step_axes {Load steps}]
set key bottom right
plot [join $plots ", \\\n     "]
"
    return $caption
}

# title and axes of VOUT against time around a step at 20 us
proc datasheet::step_axes {title} {
    return "set title '$title'
set bmargin 6
set xrange \[10:120\]
set xlabel 'Time (\u00b5s)'
set ylabel 'VOUT (mV)'"
}

# ---------------------------------------------------------------- line steps
proc datasheet::linestep_runs {} {
    return {
        line_up_0ma    typical_iload_0.0_vdd_1.6_vstep_0.35    {1.6 to 1.95 V, 0 mA}   #1f4e9c
        line_up_20ma   typical_iload_0.02_vdd_1.6_vstep_0.35   {1.6 to 1.95 V, 20 mA}  #2a9d3a
        line_down_0ma  typical_iload_0.0_vdd_1.95_vstep_-0.35  {1.95 to 1.6 V, 0 mA}   #e07b00
        line_down_20ma typical_iload_0.02_vdd_1.95_vstep_-0.35 {1.95 to 1.6 V, 20 mA}  #c0392b
    }
}

proc datasheet::plan_linesteps {} {
    set jobs {}
    foreach {name folder title colour} [linestep_runs] {
        lappend jobs [replay_prepare $name steps/$folder v(vout) 2]
    }
    return $jobs
}

proc datasheet::plot_linesteps {} {
    set names {}
    set plots {}
    foreach {name folder title colour} [linestep_runs] {
        lappend names $name
        lappend plots "[gp_string [replay_data $name]] using (\$1*1e6):(\$2*1e3) with lines lw 1.5\
            lc rgb '$colour' title [gp_string $title]"
    }
    set caption [format "%s, typical, input steps of 0.35 V with 1 \u00b5s edges at 20 \u00b5s, 0 and 20 mA,\
        100 pF. %s" [transistors [kind_of_replays $names]] [replayed_run]]
    render linesteps "[plot_header linesteps $caption][step_axes {Line steps}]
set key top right
plot [join $plots ", \\\n     "]
"
    return $caption
}

# ---------------------------------------------------------------- start-up
proc datasheet::plan_startup {} {
    set vectors {v(vout) v(vin)}
    set jobs {}
    foreach {name folder} {
        startup_1ms_20ma  typical_iload_0.02_ramp_us_1000
        startup_1ms_0ma   typical_iload_0.0_ramp_us_1000
        startup_10us_20ma typical_iload_0.02_ramp_us_10
        startup_10us_0ma  typical_iload_0.0_ramp_us_10
    } {
        lappend jobs [replay_prepare $name startup/$folder $vectors 4]
    }
    return $jobs
}

proc datasheet::plot_startup {} {
    set names {startup_10us_0ma startup_10us_20ma startup_1ms_0ma startup_1ms_20ma}
    set vin [deck_param [replay_deck startup_10us_20ma] vdd]
    set caption [format "%s, typical, input ramps from 0 to %g V in 10 \u00b5s and 1 ms, 0 and 20 mA,\
        100 pF. %s" [transistors [kind_of_replays $names]] $vin [replayed_run]]
    set panels ""
    foreach {light heavy scale range unit title} [list \
        startup_10us_0ma startup_10us_20ma 1e6 60  \u00b5s "10 \u00b5s ramp" \
        startup_1ms_0ma  startup_1ms_20ma  1e3 1.5 ms     "1 ms ramp"] {
        append panels "
set title [gp_string $title]
set xrange \[0:$range\]
set xlabel [gp_string "Time ($unit)"]
plot [gp_string [replay_data $heavy]] using (\$3*$scale):4 with lines lw 2 lc rgb '#999999' title 'VIN', \\
     [gp_string [replay_data $light]] using (\$1*$scale):2 with lines lw 1.5 lc rgb '#1f4e9c' title 'VOUT, 0 mA', \\
     [gp_string [replay_data $heavy]] using (\$1*$scale):2 with lines lw 1.5 dt 2 lc rgb '#c0392b' title 'VOUT, 20 mA'
unset label 100
set ylabel ''
"
    }
    render startup "[plot_header startup $caption]
set multiplot layout 1,2 margins 0.09,0.98,0.2,0.92 spacing 0.07,0
set yrange \[0:2.1\]
set ylabel 'Voltage (V)'
set key bottom right
$panels
unset multiplot
"
    return $caption
}

# ---------------------------------------------------------------- recovery
proc datasheet::plan_recovery {} {
    set vectors {v(vout) v(vin)}
    return [list \
        [replay_prepare recovery_0ma  startup/typical_iload_0.0_ramp_us_10_vin_start_1.3  $vectors 4] \
        [replay_prepare recovery_20ma startup/typical_iload_0.02_ramp_us_10_vin_start_1.3 $vectors 4]]
}

proc datasheet::plot_recovery {} {
    set deck  [replay_deck recovery_20ma]
    set vin   [deck_param $deck vdd]
    set start [deck_param $deck vin_start]
    set caption [format "%s, typical, input from %g V in dropout to %g V at the slew of the 10 \u00b5s\
        ramp, 0 and 20 mA, 100 pF. %s" [transistors [kind_of_replays {recovery_0ma recovery_20ma}]] \
        $start $vin [replayed_run]]
    set light [gp_string [replay_data recovery_0ma]]
    set heavy [gp_string [replay_data recovery_20ma]]

    # time axis: the ramp, the slower settling and as much again
    set ramp [expr {[deck_param $deck ramp_us] * (1 - $start / $vin)}]
    set settle [expr {max([replay_figure recovery_0ma settle_us], [replay_figure recovery_20ma settle_us])}]
    set range [expr {max(40, 10 * ceil(2 * ($ramp + $settle) / 10))}]
    render recovery "[plot_header recovery $caption]
set title 'Recovery from dropout'
set bmargin 6
set xrange \[0:$range\]
set offsets 0, 0, graph 0.05, graph 0.05
set xlabel 'Time (\u00b5s)'
set ylabel 'Voltage (V)'
set key bottom right
plot $heavy using (\$3*1e6):4 with lines lw 2 lc rgb '#999999' title 'VIN', \\
     $light using (\$1*1e6):2 with lines lw 1.5 lc rgb '#1f4e9c' title 'VOUT, 0 mA', \\
     $heavy using (\$1*1e6):2 with lines lw 1.5 dt 2 lc rgb '#c0392b' title 'VOUT, 20 mA'
"
    return $caption
}

# ---------------------------------------------------------------- dropout
proc datasheet::plan_dropout {} {
    variable corners
    set jobs {}
    foreach corner $corners {
        lappend jobs [replay_prepare dropout_$corner dropout/$corner {v(vin) v(vout)} 4]
    }
    return $jobs
}

proc datasheet::plot_dropout {} {
    variable corners
    set names [lmap corner $corners {string cat dropout_ $corner}]
    set top [lindex [read_data [replay_data dropout_typical] 4] 0 1]
    set caption [format "%s, every corner, input swept down from %g V, resistive load drawing\
        20 mA at the 1 %% drop, 100 pF. %s" [transistors [kind_of_replays $names]] $top [replayed_run]]
    set plots {}
    foreach corner $corners {
        set weight [expr {$corner eq "typical" ? 2.5 : 1.5}]
        lappend plots "[gp_string [replay_data dropout_$corner]] using 2:4 with lines lw $weight\
            lc rgb '[colour $corner]' title [gp_string $corner]"
    }
    render dropout "[plot_header dropout $caption]
set title 'Output through dropout'
set bmargin 6
set autoscale xfix
set xlabel 'VIN (V)'
set ylabel 'VOUT (V)'
set key bottom right
plot [join $plots ", \\\n     "]
"
    return $caption
}

# ---------------------------------------------------------------- mismatch
proc datasheet::plan_histogram {} {
    variable run
    variable records
    set groups [row_values $records vout_mismatch]
    foreach record [row_records $records vout_mismatch] {
        if {[dict get $record unit] ne "mV"} { fail "values.csv: vout_mismatch in [dict get $record unit], mV expected" }
    }
    row_limits [file join $run report.json] vout_mismatch
    set first [lindex [row_records $records vout_mismatch] 0]
    netlist_kind [file join $run spec regulation [string map {= _ " " _} [dict get $first where]] cells.spice]
    return {}
}

proc datasheet::plot_histogram {} {
    variable run
    variable work
    variable records
    variable config
    set width 1
    set groups [row_values $records vout_mismatch]
    lassign [row_limits [file join $run report.json] vout_mismatch] low high
    set first [lindex [row_records $records vout_mismatch] 0]
    set kind [netlist_kind [file join $run spec regulation [string map {= _ " " _} [dict get $first where]] cells.spice]]

    # conditions of the row
    set where [dict get $first where]
    set conditions {}
    if {[regexp {\mvdd=(\S+)} $where -> vin]} { lappend conditions "$vin V input" }
    if {[regexp {\miload=(\S+)} $where -> load]} { lappend conditions [format "%g mA" [expr {1000 * $load}]] }
    set counts [lsort -unique [lmap {corner values} $groups {llength $values}]]
    set seeds [expr {[llength $counts] == 1 ? "[lindex $counts 0] mismatch seeds" : "mismatch seeds"}]
    set caption [format "%s, %s at %s, %s, bins of %g mV, limits of the row marked. Figures of\
        signoff run %s." [transistors $kind] $seeds [word_list [dict keys $groups]] \
        [join $conditions ", "] $width $config]

    set table [stack_bins $groups $width]
    set lines {}
    foreach row $table {
        lappend lines [join [concat [expr {[lindex $row 0] + $width / 2.0}] [lrange $row 1 end]] " "]
    }
    set data [file join $work plot histogram.dat]
    write_text $data "[join $lines \n]\n"

    set tallest [tcl::mathfunc::max {*}[lmap row $table {lindex $row end}]]
    set step [expr {$tallest <= 10 ? 1 : $tallest <= 25 ? 2 : 5}]
    set all [concat {*}[dict values $groups]]
    set left  [expr {floor(min($low, [tcl::mathfunc::min {*}$all])) - 3}]
    set right [expr {ceil(max($high, [tcl::mathfunc::max {*}$all])) + 3}]
    set plots {}
    set column [expr {[dict size $groups] + 1}]
    foreach corner [lreverse [dict keys $groups]] {
        lappend plots "[gp_string $data] using 1:$column with boxes lc rgb '[colour $corner]'\
            title [gp_string $corner]"
        incr column -1
    }
    lappend plots "keyentry with lines lw 2 dt 2 lc rgb '#000000' title [gp_string "limits, $low and $high mV"]"
    render histogram "[plot_header histogram $caption]
set title 'Output over mismatch seeds'
set bmargin 6
set xrange \[$left:$right\]
set yrange \[0:[expr {$tallest + 1}]\]
set ytics $step
set xlabel 'VOUT (mV)'
set ylabel 'Seeds per bin'
set boxwidth [expr {0.9 * $width}] absolute
set style fill solid 0.85 border lc rgb '#333333'
set key top right
set arrow 1 from $low, graph 0 to $low, graph 1 nohead lw 2 dt 2 lc rgb '#000000' front
set arrow 2 from $high, graph 0 to $high, graph 1 nohead lw 2 dt 2 lc rgb '#000000' front
plot [join $plots ", \\\n     "]
"
    return $caption
}

# ============================================================================
# Main
# ============================================================================

proc datasheet::main {arguments} {
    variable figures
    variable model_root
    variable run
    variable work
    variable images
    variable records
    variable corners
    variable root

    set selected {}
    set roots {}
    foreach argument $arguments {
        if {$argument in $figures} { lappend selected $argument } else { lappend roots $argument }
    }
    if {[llength $roots] > 1} { fail "usage: tclsh tools/datasheet.tcl ?MODEL_ROOT? ?[join $figures |] ...?" }
    if {[llength $roots]} { set model_root [file normalize [lindex $roots 0]] }
    if {![llength $selected]} { set selected $figures }
    set started [clock milliseconds]

    # run folder and start-up file
    if {![file isdirectory $run]} { fail "missing run folder $run" }
    set init [file join $run spice]
    if {![file isfile [file join $init .spiceinit]]} { fail "missing file $init/.spiceinit" }
    set ::env(SPICE_USERINIT_DIR) $init
    if {[lsearch -exact $selected psrr] >= 0 || [lsearch -exact $selected loadsteps] >= 0} {
        if {![file isdirectory $model_root]} { fail "missing model folder $model_root" }
    }
    set records [read_values [file join $run spec values.csv]]
    set corners [run_corners $records]

    # inputs and replays
    file mkdir [file join $work plot]
    set jobs {}
    foreach figure $selected {
        lappend jobs {*}[plan_$figure]
    }
    run_jobs [lsort -decreasing -command compare_cost $jobs]

    # pictures, installed together once all are drawn
    set made {}
    foreach figure $selected {
        dict set made ds_$figure.png [plot_$figure]
    }
    file mkdir $images
    dict for {png caption} $made {
        file copy -force [file join $work plot $png] [file join $images $png]
    }

    # captions, kept for figures not drawn this time
    set file [file join $work captions.txt]
    set lines {}
    if {[file isfile $file]} {
        foreach line [split [string trim [read_text $file]] \n] {
            set png [lindex [split $line " "] 0]
            if {[string match ds_*.png $png] && ![dict exists $made $png]} { dict set lines $png $line }
        }
    }
    dict for {png caption} $made { dict set lines $png "$png $caption" }
    set ordered {}
    foreach figure $figures {
        if {[dict exists $lines ds_$figure.png]} { lappend ordered [dict get $lines ds_$figure.png] }
    }
    write_text $file "[join $ordered \n]\n"

    puts [format "datasheet: %d pictures in %s in %.0f s" [dict size $made] \
              [string range $images [string length $root]+1 end] \
              [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {datasheet::main $argv} message options]} {
        if {[dict get $options -errorcode] eq "DATASHEET"} {
            puts stderr "datasheet: $message"
        } else {
            puts stderr "datasheet: internal error: [datasheet::single_line $message]"
        }
        exit 1
    }
}
