# ============================================================================
# datasheet.tcl    datasheet curves from a sign-off run
# ============================================================================

package require json
package require csv
package require fileutil
package require textutil::adjust
source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

namespace eval datasheet {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable config  signoff/husreg.toml
    variable run     [file join $root build signoff husreg]
    variable work    [file join $root build datasheet]
    variable jobs    3
    variable short_names {husreg_bias bias  husreg_ca CA  husreg_div divider  husreg_ea EA  husreg_pass pass  husreg_mode mode}
    variable colours     {typical #1f4e9c  slow_cold #2a9d3a  slow_hot #e07b00  fast_cold #8e44ad  fast_hot #c0392b}
}

# ---------------------------------------------------------------- readers
proc datasheet::fail {message} {
    return -code error -errorcode DATASHEET $message
}

proc datasheet::read_text {file} {
    if {[catch {fileutil::cat -encoding utf-8 $file} text]} { fail "missing or unreadable file $file" }
    return [string map {\r ""} $text]
}

interp alias {} datasheet::is_number {} model::is_number

# spec/values.csv as a list of {row where value unit}
proc datasheet::read_values {file} {
    set lines [split [string trimright [read_text $file] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$file: first line is not the header" }
    set records {}
    foreach line [lrange $lines 1 end] {
        set place "$file line [expr {[llength $records] + 2}]"
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} { fail "$place: five fields expected" }
        lassign $fields row where value unit
        if {$row eq "" || [string trim $where] eq ""} { fail "$place: no row or place" }
        if {![is_number $value]} { fail "$place: value \"$value\" is not a number" }
        lappend records [list $row [string trim $where] [expr {double($value)}] $unit]
    }
    if {![llength $records]} { fail "$file holds no figures" }
    return $records
}

# values of one row in the given unit by corner, corners in order of first appearance
proc datasheet::row_values {records row unit} {
    set result {}
    foreach record [lsearch -all -inline -exact -index 0 $records $row] {
        if {[lindex $record 3] ne $unit} { fail "values.csv: $row in [lindex $record 3], $unit expected" }
        dict lappend result [lindex [split [lindex $record 1]] 0] [lindex $record 2]
    }
    if {![dict size $result]} { fail "values.csv has no row $row" }
    return $result
}

proc datasheet::run_corners {records} {
    set corners {}
    foreach record $records {
        # a statistic row's place reads "fast_cold, sigma/mean of 30 samples"
        regexp {^[^\s,]*} [lindex $record 1] corner
        if {$corner ni $corners} { lappend corners $corner }
    }
    if {"typical" ni $corners} { fail "values.csv has no typical corner" }
    return [concat typical [lsearch -all -inline -exact -not $corners typical]]
}

# wrdata file: rows of numbers, exactly the given number of columns
proc datasheet::read_data {file columns} {
    set rows {}
    foreach line [split [string trim [read_text $file]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set place "$file line [expr {[llength $rows] + 1}]"
        if {[llength $fields] != $columns} { fail "$place: [llength $fields] columns, $columns expected" }
        foreach field $fields { if {![is_number $field]} { fail "$place: \"$field\" is not a number" } }
        lappend rows $fields
    }
    if {[llength $rows] < 2} { fail "$file holds a single point" }
    return $rows
}

# bar tops of a stacked histogram: lower edge, then running sums over groups
proc datasheet::stack_bins {groups width} {
    if {![is_number $width] || $width <= 0} { fail "bin width \"$width\" is not a positive number" }
    set bins {}
    foreach {group values} $groups {
        if {![llength $values]} { fail "no values to bin in $group" }
        foreach value $values {
            if {![is_number $value]} { fail "\"$value\" is not a number" }
            lappend bins [expr {entier(floor($value / $width))}]
            dict incr counts "$group [lindex $bins end]"
        }
    }
    set rows {}
    for {set bin [tcl::mathfunc::min {*}$bins]} {$bin <= [tcl::mathfunc::max {*}$bins]} {incr bin} {
        set row [list [expr {$bin * $width}]]
        set sum 0
        foreach {group values} $groups {
            if {[dict exists $counts "$group $bin"]} { incr sum [dict get $counts "$group $bin"] }
            lappend row $sum
        }
        lappend rows $row
    }
    return $rows
}

# a plain .param number of a deck, the last assignment winning as in ngspice
proc datasheet::deck_param {file name} {
    set params {}
    foreach line [split [read_text $file] \n] {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> body]} continue
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*([^\s\{\}]+)(?=\s|$)} $body] {
            dict set params [string tolower $key] $value
        }
    }
    if {![dict exists $params $name] || ![is_number [dict get $params $name]]} { fail "$file sets no number $name" }
    return [dict get $params $name]
}

# "bias, CA and divider extracted, EA and pass schematic" from cells.spice files,
# which must all name the same blocks alike
proc datasheet::netlist_kind {files} {
    variable short_names
    set result {}
    foreach file $files {
        set kinds {extracted {} schematic {}}
        set previous ""
        foreach line [split [read_text $file] \n] {
            if {[regexp {^\.subckt\s+(\S+)} $line -> cell]
                && [regexp "^\\*\\s+[string map {. \\.} $cell](,\\s*extracted\\M.*)?\\s*\$" $previous -> drawn]} {
                set name [expr {[dict exists $short_names $cell] ? [dict get $short_names $cell] : $cell}]
                dict lappend kinds [expr {$drawn ne "" ? "extracted" : "schematic"}] $name
            }
            set previous $line
        }
        set parts {}
        dict for {kind names} $kinds {
            if {[llength $names]} { lappend parts "[word_list $names] $kind" }
        }
        if {![llength $parts]} { fail "$file names no blocks" }
        dict set result [join $parts ", "] $file
    }
    if {[dict size $result] != 1} { fail "[join $files {, }] are not netlisted alike" }
    return [lindex [dict keys $result] 0]
}

proc datasheet::word_list {words} {
    if {[llength $words] < 2} { return [join $words] }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# limits of a row, as the run's report states them
proc datasheet::row_limits {report row} {
    if {[catch {json::json2dict [read_text $report]} data]} { fail "$report is not JSON" }
    foreach item [dict get $data checks spec items] {
        if {[dict get $item name] ne $row} continue
        if {![regexp {\(at least (\S+), at most ([^)\s]+)\)} [dict get $item text] -> low high]
            || ![is_number $low] || ![is_number $high]} { fail "$report: no limits for $row" }
        return [list $low $high]
    }
    fail "$report has no row $row"
}

# "name = value" lines of an ngspice log, by name
proc datasheet::log_figures {text} {
    set result {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] { dict set result $name $value }
    return $result
}

# Every number that the sign-off printed must come out again, within a millionth.
proc datasheet::same_figures {original replayed where} {
    dict for {name value} $original {
        if {![is_number $value]} continue
        if {![dict exists $replayed $name]} { fail "$where printed no $name" }
        set again [dict get $replayed $name]
        if {![is_number $again] || abs($again - $value) > 1e-6 * max(abs($value), abs($again)) + 1e-12} {
            fail "$where gives $name = $again, the sign-off $value"
        }
    }
}

# Time at which the second column first rises through a level, interpolated between rows
proc datasheet::rise_time {rows level} {
    if {![is_number $level]} { fail "level \"$level\" is not a number" }
    set previous {}
    foreach row $rows {
        lassign $row time value
        if {![is_number $time] || ![is_number $value]} { fail "\"$time $value\" is not a point" }
        if {[llength $previous]} {
            lassign $previous time_before value_before
            if {$value_before < $level && $value >= $level} {
                return [expr {$time_before + double($level - $value_before) * ($time - $time_before) / ($value - $value_before)}]
            }
        }
        set previous [list $time $value]
    }
    fail "no rise through $level"
}

# ---------------------------------------------------------------- replays
# Figure, replay, sign-off run folder and written vectors. The dropout sweeps
# take minutes and the 1 ms start-ups come next, so they are listed first.
# The wake-ups take seconds and run at every corner.
proc datasheet::replays {} {
    variable corners
    set table [concat {*}[lmap corner $corners {list dropout dropout_$corner dropout/$corner {v(vin) v(vout)}}]]
    set wakeups {}
    foreach corner $corners {
        foreach {load current} {0ma 0.0 20ma 0.02} {
            lappend wakeups wakeup wakeup_${corner}_$load enable/${corner}_en_start_0_iload_$current {v(vout) v(en)}
        }
    }
    return [concat $table {
        startup   startup_1ms_20ma  startup/typical_iload_0.02_ramp_us_1000             {v(vout) v(vin)}
        startup   startup_1ms_0ma   startup/typical_iload_0.0_ramp_us_1000              {v(vout) v(vin)}
        startup   startup_10us_20ma startup/typical_iload_0.02_ramp_us_10               {v(vout) v(vin)}
        startup   startup_10us_0ma  startup/typical_iload_0.0_ramp_us_10                {v(vout) v(vin)}
        recovery  recovery_0ma      startup/typical_iload_0.0_ramp_us_10_vin_start_1.3  {v(vout) v(vin)}
        recovery  recovery_20ma     startup/typical_iload_0.02_ramp_us_10_vin_start_1.3 {v(vout) v(vin)}
        loop      loop_0ma          loop/typical_iload_0.0_vdd_1.6                      {db(t_gate) 180/pi*cph(t_gate)}
        loop      loop_20ma         loop/typical_iload_0.02_vdd_1.6                     {db(t_gate) 180/pi*cph(t_gate)}
        linesteps line_up_0ma       steps/typical_iload_0.0_vdd_1.6_vstep_0.35          v(vout)
        linesteps line_up_20ma      steps/typical_iload_0.02_vdd_1.6_vstep_0.35         v(vout)
        linesteps line_down_0ma     steps/typical_iload_0.0_vdd_1.95_vstep_-0.35        v(vout)
        linesteps line_down_20ma    steps/typical_iload_0.02_vdd_1.95_vstep_-0.35       v(vout)
    } $wakeups]
}

# Copies a run folder of the sign-off and writes the vectors before .endc.
proc datasheet::replay_prepare {name folder vectors} {
    variable run
    foreach file {run.sp cells.spice run.log} { read_text [file join $run spec $folder $file] }
    file copy [file join $run spec $folder] $name
    file delete $name/run.log $name/run.log.cmd
    set lines [split [read_text $name/run.sp] \n]
    set end [lsearch -all -regexp $lines {^\.endc\s*$}]
    if {[llength $end] != 1} { fail "spec/$folder/run.sp: [llength $end] .endc lines, one expected" }

    # The start-up deck saves VOUT alone, so a written node that no save line
    # names is added to the last one. Saving a node leaves the solution as it is.
    set saves [lsearch -all -regexp -nocase [lrange $lines 0 $end] {^\s*save\s}]
    set saved [string tolower [join [lmap index $saves {lindex $lines $index}]]]
    foreach node [regexp -all -inline -nocase {v\([^()]+\)} $vectors] {
        if {[llength $saves] && [string first [string tolower $node] $saved] < 0 && ![regexp {\mall\M} $saved]} {
            lset lines [lindex $saves end] "[lindex $lines [lindex $saves end]] $node"
        }
    }
    fileutil::writeFile $name/run.sp [join [linsert $lines $end "wrdata replay.dat $vectors"] \n]
}

# A whole run leaves report.json, and "signoff sim" of single benches does not.
proc datasheet::run_kind {} {
    variable run
    return [expr {[file isfile [file join $run report.json]] ? "run" : "sim"}]
}

# ---------------------------------------------------------------- pictures
proc datasheet::gp_string {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

proc datasheet::colour {corner} {
    variable colours
    variable corners
    if {[dict exists $colours $corner]} { return [dict get $colours $corner] }
    return [lindex {#555555 #17becf #bcbd22 #e377c2} [expr {[lsearch -exact $corners $corner] % 4}]]
}

proc datasheet::curve {file using style title} {
    return "[gp_string $file] using $using with lines $style title [gp_string $title]"
}

# a file of the model bench at one corner, read as data if columns are given
proc datasheet::model_file {corner file {columns 0}} {
    variable run
    set path [file join $run spec model $corner $file]
    if {$columns} { read_data $path $columns }
    return $path
}

# Writes and checks a picture and returns its caption. Any message of gnuplot is a failure.
proc datasheet::render {figure caption source axes settings {plots {}}} {
    variable work
    variable config
    set caption "$caption. $source of signoff [run_kind] $config."
    set png [file join $work plot ds_$figure.png]
    set script "set terminal pngcairo size 640,400 noenhanced font 'sans,9' background rgb 'white'
set output [gp_string $png]
set encoding utf8
set grid lc rgb '#d9d9d9'
set key box lc rgb '#999999' opaque samplen 2.5 font ',8'
set label 100 [gp_string [textutil::adjust::adjust $caption -length 112]] at screen 0.012, screen 0.075 left font ',7.5'
set bmargin 6\n"
    foreach command {title xlabel ylabel} text $axes {
        if {$text ne ""} { append script "set $command [gp_string $text]\n" }
    }
    append script $settings
    if {[llength $plots]} { append script "\nplot [join $plots ", \\\n     "]" }
    fileutil::writeFile -encoding utf-8 [file join $work plot $figure.gp] "$script\n"
    if {[catch {exec gnuplot [file join $work plot $figure.gp]} message]} { fail "gnuplot on $figure: $message" }
    if {![file isfile $png] || [file size $png] >= 60000} { fail "$png is missing or not below 60000 bytes" }
    set count [binary scan [fileutil::cat -translation binary $png] a8x8II signature width height]
    if {$count != 3 || $signature ne "\x89PNG\r\n\x1a\n"} { fail "$png is not a PNG" }
    if {$width != 640 || $height != 400} { fail "$png is ${width}x$height, 640x400 expected" }
    return $caption
}

# ---------------------------------------------------------------- figures
proc datasheet::draw_psrr {} {
    variable corners
    set params [model_file typical husreg.params]
    if {[string trim [read_text $params]] eq ""} { fail "$params is empty" }
    set kind [netlist_kind [lmap corner $corners {model_file $corner cells.spice}]]
    set deck [model_file typical psrr_transistors.sp]
    set caption [format "Verilog-A model (parameters from block runs) and transistors (%s) at typical, transistors\
        alone at the other corners, %g V input, %g mA, 100 pF" $kind [deck_param $deck vdd] \
        [expr {1000 * [deck_param $deck iload]}]]
    set plots [lmap corner [concat [lrange $corners 1 end] typical] {
        set style "lw [expr {$corner eq "typical" ? 2.5 : 1}] lc rgb '[colour $corner]'"
        curve [model_file $corner psrr_transistors.dat 2] 1:(-\$2) $style "transistors, $corner"
    }]
    lappend plots [curve [model_file typical psrr_model.dat 2] 1:(-\$2) "lw 2 dt 2 lc rgb '#000000'" "model, typical"]
    render psrr $caption "Model bench" {{Power-supply rejection} {Frequency (Hz)} {PSRR (dB)}} "set logscale x
set xrange \[10:1e7\]
set format x '%.0s%c'
set key bottom left" $plots
}

proc datasheet::draw_loop {kind} {
    set caption [format "Transistors (%s), typical, %g V input, 0 and 20 mA, 100 pF, every loop broken at the pass\
        gate" $kind [deck_param loop_0ma/run.sp vdd]]
    render loop $caption "Replayed decks" {} "set multiplot layout 2,1 margins 0.11,0.97,0.2,0.93 spacing 0,0.03\
        title 'Loop gain at the pass gate'
set logscale x
set autoscale xfix
set format x ''
set ylabel 'Magnitude (dB)'
plot [curve loop_0ma/replay.dat 1:2 "lw 2 lc rgb '#1f4e9c'" {0 mA}], \\
     [curve loop_20ma/replay.dat 1:2 "lw 2 lc rgb '#c0392b'" {20 mA}], \\
     0 with lines lc rgb '#666666' dt 2 notitle
unset label 100
set format x '%.0s%c'
set xlabel 'Frequency (Hz)'
set ylabel 'Phase (deg)'
set key off
plot [curve loop_0ma/replay.dat 3:4 "lw 2 lc rgb '#1f4e9c'" {}], \\
     [curve loop_20ma/replay.dat 3:4 "lw 2 lc rgb '#c0392b'" {}]
unset multiplot"
}

# VOUT in mV against time in us around a step at 20 us, curves given as file, title and colour
proc datasheet::draw_steps {figure title caption source key curves} {
    set plots [lmap {file name colour} $curves { curve $file (\$1*1e6):(\$2*1e3) "lw 1.5 lc rgb '$colour'" $name }]
    set axes [list $title "Time (\u00b5s)" {VOUT (mV)}]
    render $figure $caption $source $axes "set xrange \[10:120\]\nset key $key" $plots
}

proc datasheet::draw_loadsteps {} {
    set caption [format "Verilog-A model (parameters from block runs) and transistors (%s) for 2 to 20 mA, typical,\
        %g V input, 1 \u00b5s edges from 20 \u00b5s, 100 pF" [netlist_kind [model_file typical cells.spice]] \
        [deck_param [model_file typical steps_model_2_20.sp] vdd]]
    set curves {}
    foreach {from to colour} {2 20 #1f4e9c 20 2 #2a9d3a 0 20 #8e44ad 20 0 #e07b00} {
        lappend curves [model_file typical steps_model_${from}_$to.dat 2] "model, $from to $to mA" $colour
    }
    lappend curves [model_file typical loadstep_transistors.dat 2] "transistors, 2 to 20 mA, back at 60 \u00b5s" #000000
    draw_steps loadsteps {Load steps} $caption "Model bench" {bottom right} $curves
}

proc datasheet::draw_linesteps {kind} {
    set caption "Transistors ($kind), typical, input steps of 0.35 V with 1 \u00b5s edges at 20 \u00b5s,\
        0 and 20 mA, 100 pF"
    draw_steps linesteps {Line steps} $caption "Replayed decks" {top right} {
        line_up_0ma/replay.dat    {1.6 to 1.95 V, 0 mA}   #1f4e9c
        line_up_20ma/replay.dat   {1.6 to 1.95 V, 20 mA}  #2a9d3a
        line_down_0ma/replay.dat  {1.95 to 1.6 V, 0 mA}   #e07b00
        line_down_20ma/replay.dat {1.95 to 1.6 V, 20 mA}  #c0392b
    }
}

proc datasheet::supply_plot {light heavy scale} {
    return "plot [curve $heavy/replay.dat (\$3*$scale):4 "lw 2 lc rgb '#999999'" VIN], \\
     [curve $light/replay.dat (\$1*$scale):2 "lw 1.5 lc rgb '#1f4e9c'" {VOUT, 0 mA}], \\
     [curve $heavy/replay.dat (\$1*$scale):2 "lw 1.5 dt 2 lc rgb '#c0392b'" {VOUT, 20 mA}]"
}

proc datasheet::draw_startup {kind} {
    set caption [format "Transistors (%s), typical, input ramps from 0 to %g V in 10 \u00b5s and 1 ms, 0 and 20 mA,\
        100 pF" $kind [deck_param startup_10us_20ma/run.sp vdd]]
    set panels {}
    foreach {ramp scale range unit title} [list 10us 1e6 60 \u00b5s "10 \u00b5s ramp" 1ms 1e3 1.5 ms "1 ms ramp"] {
        lappend panels "set title [gp_string $title]
set xrange \[0:$range\]
set xlabel [gp_string "Time ($unit)"]
[supply_plot startup_${ramp}_0ma startup_${ramp}_20ma $scale]
unset label 100
set ylabel ''"
    }
    render startup $caption "Replayed decks" {} "set multiplot layout 1,2 margins 0.09,0.98,0.2,0.92 spacing 0.07,0
set yrange \[0:2.1\]
set ylabel 'Voltage (V)'
set key bottom right
[join $panels \n]
unset multiplot"
}

proc datasheet::draw_recovery {kind} {
    set deck  recovery_20ma/run.sp
    set vin   [deck_param $deck vdd]
    set start [deck_param $deck vin_start]
    set caption [format "Transistors (%s), typical, input from %g V in dropout to %g V at the slew of the 10 \u00b5s\
        ramp, 0 and 20 mA, 100 pF" $kind $start $vin]

    # time axis: the ramp, the slower settling and as much again
    set ramp [expr {[deck_param $deck ramp_us] * (1 - $start / $vin)}]
    set settle [tcl::mathfunc::max {*}[lmap name {recovery_0ma recovery_20ma} {
        dict get [log_figures [read_text $name/run.log]] settle_us
    }]]
    render recovery $caption "Replayed decks" [list {Recovery from dropout} "Time (\u00b5s)" {Voltage (V)}] \
        "set xrange \[0:[expr {max(40, 10 * ceil(2 * ($ramp + $settle) / 10))}]\]
set offsets 0, 0, graph 0.05, graph 0.05
set key bottom right
[supply_plot recovery_0ma recovery_20ma 1e6]"
}

proc datasheet::draw_dropout {kind} {
    variable corners
    set caption [format "Transistors (%s), every corner, input swept down from %g V, resistive load drawing 20 mA at\
        the 1 %% drop, 100 pF" $kind [lindex [read_data dropout_typical/replay.dat 4] 0 1]]
    set plots [lmap corner $corners {
        set style "lw [expr {$corner eq "typical" ? 2.5 : 1.5}] lc rgb '[colour $corner]'"
        curve dropout_$corner/replay.dat 2:4 $style $corner
    }]
    render dropout $caption "Replayed decks" {{Output through dropout} {VIN (V)} {VOUT (V)}} \
        "set autoscale xfix\nset key bottom right" $plots
}

proc datasheet::draw_histogram {records} {
    variable run
    variable work
    set groups [row_values $records vout_mismatch mV]
    lassign [row_limits [file join $run report.json] vout_mismatch] low high

    # blocks and conditions of the row's first run
    set where [lindex [lsearch -inline -exact -index 0 $records vout_mismatch] 1]
    set folder [file join $run spec regulation [string map {= _ " " _} $where]]
    set counts [lsort -unique [lmap {corner values} $groups {llength $values}]]
    set seeds [expr {[llength $counts] == 1 ? "$counts mismatch seeds" : "mismatch seeds"}]
    set caption [format "Transistors (%s), %s at %s, %s V input, %g mA, bins of 1 mV, limits of the row marked" \
        [netlist_kind [file join $folder cells.spice]] $seeds [word_list [dict keys $groups]] \
        [deck_param [file join $folder run.sp] vdd] [expr {1000 * [deck_param [file join $folder run.sp] iload]}]]

    # bars of 1 mV centred on their bins, the last group drawn first
    set table [stack_bins $groups 1]
    set data [file join $work plot histogram.dat]
    fileutil::writeFile $data [join [lmap row $table {join [lreplace $row 0 0 [expr {[lindex $row 0] + 0.5}]]}] \n]\n
    set plots [lmap corner [lreverse [dict keys $groups]] {
        set column [expr {[lsearch -exact [dict keys $groups] $corner] + 2}]
        format "%s using 1:%d with boxes lc rgb '%s' title %s" [gp_string $data] $column [colour $corner] \
            [gp_string $corner]
    }]
    lappend plots "keyentry with lines lw 2 dt 2 lc rgb '#000000' title [gp_string "limits, $low and $high mV"]"
    set tallest [tcl::mathfunc::max {*}[lmap row $table {lindex $row end}]]
    set values [lsort -real [concat {*}[dict values $groups]]]
    set xrange "[expr {floor(min($low, [lindex $values 0])) - 3}]:[expr {ceil(max($high, [lindex $values end])) + 3}]"
    render histogram $caption Figures {{Output over mismatch seeds} {VOUT (mV)} {Seeds per bin}} "set xrange \[$xrange\]
set yrange \[0:[expr {$tallest + 1}]\]
set ytics [expr {$tallest <= 10 ? 1 : $tallest <= 25 ? 2 : 5}]
set boxwidth 0.9 absolute
set style fill solid 0.85 border lc rgb '#333333'
set arrow 1 from $low, graph 0 to $low, graph 1 nohead lw 2 dt 2 lc rgb '#000000' front
set arrow 2 from $high, graph 0 to $high, graph 1 nohead lw 2 dt 2 lc rgb '#000000' front" $plots
}

# Time runs from EN crossing half of VIN. Only the top of the rise is drawn,
# because a second panel with the whole rise takes the picture over 60000 bytes.
proc datasheet::draw_wakeup {kind} {
    variable corners
    set plots {}
    set keys {}
    foreach corner [concat [lrange $corners 1 end] typical] {
        set width [expr {$corner eq "typical" ? 2.5 : 1.2}]
        foreach {load dash} {0ma 1 20ma 2} {
            set name wakeup_${corner}_$load
            set rows [read_data $name/replay.dat 4]
            set start [rise_time [lmap row $rows {lrange $row 2 3}] [expr {[deck_param $name/run.sp vdd] / 2.0}]]
            lappend plots "[gp_string $name/replay.dat] using ((\$1-$start)*1e6):(\$2*1e3) with lines\
                lw $width dt $dash lc rgb '[colour $corner]' notitle"
        }
        lappend keys "keyentry with lines lw $width lc rgb '[colour $corner]' title [gp_string $corner]"
    }
    lappend keys "keyentry with lines lw 1.2 dt 1 lc rgb '#000000' title '0 mA'" \
        "keyentry with lines lw 1.2 dt 2 lc rgb '#000000' title '20 mA'"
    set caption "Transistors ($kind), EN rising in 10 ns from an operating point with EN low, every corner,\
        0 and 20 mA, 100 pF, band of \u00b115 mV dotted"
    set axes [list Wake-up "Time from EN crossing half of VIN (\u00b5s)" {VOUT (mV)}]
    render wakeup $caption "Replayed decks" $axes "set xrange \[-1:40\]
set yrange \[1340:1440\]
set key bottom right
set arrow 1 from graph 0, first 1385 to graph 1, first 1385 nohead lw 1 dt 3 lc rgb '#666666' back
set arrow 2 from graph 0, first 1415 to graph 1, first 1415 nohead lw 1 dt 3 lc rgb '#666666' back" [concat $plots $keys]
}

# ---------------------------------------------------------------- main
# Draws the figures named, or every figure. Either way the run's values.csv
# and .spiceinit must be there, and the replays of the figures named.
proc datasheet::main {{figures {}}} {
    variable root
    variable run
    variable work
    variable jobs
    variable corners
    set all {psrr loop loadsteps linesteps startup recovery dropout histogram wakeup}
    if {![llength $figures]} { set figures $all }
    foreach figure $figures {
        if {$figure ni $all} { fail "no figure $figure, only [join $all {, }]" }
    }
    set figures [lmap figure $all { if {$figure ni $figures} continue; set figure }]

    read_text [file join $run spice .spiceinit]
    set records [read_values [file join $run spec values.csv]]
    set corners [run_corners $records]
    file delete -force $work
    file mkdir [file join $work plot]
    set captions {}
    foreach figure {psrr loadsteps} {
        if {$figure in $figures} { dict set captions $figure [draw_$figure] }
    }
    if {"histogram" in $figures} { dict set captions histogram [draw_histogram $records] }

    # Replays run in build/datasheet, and their folders are named from there on.
    # Each ngspice takes the one thread that the run's .spiceinit sets.
    cd $work
    set replays {}
    foreach {figure name folder vectors} [replays] {
        if {$figure in $figures} { lappend replays $figure $name $folder $vectors }
    }
    foreach {figure name folder vectors} $replays { replay_prepare $name $folder $vectors }
    fileutil::writeFile replays.txt [join [lmap {figure name folder vectors} $replays {set name}] \n]\n
    set ::env(SPICE_USERINIT_DIR) [file join $run spice]
    if {[llength $replays] && [catch {exec xargs -P $jobs -I % sh -c {cd % && ngspice -b run.sp </dev/null >run.log 2>&1\
            || { echo "replay % failed" >&2; exit 1; }} < replays.txt} message]} { fail $message }

    # A replay must leave a log without errors, its data and the sign-off's figures.
    set decks {}
    foreach {figure name folder vectors} $replays {
        set log [read_text $name/run.log]
        if {[regexp -line {^Error.*$} $log line]} { fail "replay of spec/$folder: $line" }
        read_data $name/replay.dat [expr {2 * [llength $vectors]}]
        set original [read_text [file join $run spec $folder run.log]]
        same_figures [log_figures $original] [log_figures $log] "replay of spec/$folder"
        dict lappend decks $figure $name/cells.spice
    }
    dict for {figure files} $decks { dict set captions $figure [draw_$figure [netlist_kind $files]] }

    # pictures and captions, installed together once all are drawn
    set text ""
    foreach figure $figures {
        file copy -force [file join $work plot ds_$figure.png] [file join $root doc img]
        append text "ds_$figure.png [dict get $captions $figure]\n"
    }
    fileutil::writeFile -encoding utf-8 [file join $work captions.txt] $text
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
