# ============================================================================
# datasheet.tcl    tests of the datasheet readers, bins and wake-up
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools datasheet.tcl]

set tmp_base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch  [file join $tmp_base husreg-datasheet-tests-[pid]]
file mkdir $scratch

set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc expect {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        report $name 0 "error: $result"
    } else {
        report $name [expr {$result eq $expected}] "got {$result}, expected {$expected}"
    }
}

# The procedure must stop with the generator's own error, not a Tcl one.
proc expect_failure {name script} {
    set status [catch {uplevel 1 $script} result options]
    if {!$status} {
        report $name 0 "no failure, got {$result}"
    } else {
        set code [dict get $options -errorcode]
        report $name [expr {$code eq "DATASHEET"}] "failed with $code: $result"
    }
}

proc file_with {name text} {
    global scratch
    set file [file join $scratch $name]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

# ---------------------------------------------------------------- bins
# lower edge, then running sums over the groups, empty bins included
set values {1391.2 1391.7 1392.0 1394.9 1390.99}
set bars   {{1390 1} {1391 2} {1392 1} {1393 0} {1394 1}}
expect bins_ascending  {datasheet::stack_bins [list a [lsort -real $values]] 1} $bars
expect bins_descending {datasheet::stack_bins [list a [lsort -real -decreasing $values]] 1} $bars
expect bins_given      {datasheet::stack_bins [list a $values] 1} $bars
expect bins_negative   {datasheet::stack_bins {a {-0.5 0.5 -1.0}} 1} {{-1 2} {0 1}}
expect bins_two_mv     {datasheet::stack_bins {a {1380 1381.9 1382}} 2} {{1380 2} {1382 1}}
expect_failure bins_empty     {datasheet::stack_bins {a {}} 1}
expect_failure bins_garbled   {datasheet::stack_bins {a {1391.2 13x1}} 1}
expect_failure bins_nan       {datasheet::stack_bins {a {1391.2 nan}} 1}
expect_failure bins_width     {datasheet::stack_bins {a 1391.2} 0}
expect stack {datasheet::stack_bins {a {1.5 3.2} b {1.1 1.9 2.5}} 1} {{1 1 3} {2 0 1} {3 1 1}}
expect stack_reversed {datasheet::stack_bins {a {3.2 1.5} b {2.5 1.9 1.1}} 1} {{1 1 3} {2 0 1} {3 1 1}}

# ---------------------------------------------------------------- values.csv
set header "row,where,value,unit,netlist\n"
set csv [file_with values.csv "${header}vout_1v6,typical iload=0.02 vdd=1.6,1399.95,mV,schematic
vout_mismatch,slow_cold iload=0.02 vdd=1.6 sample 1,1395.2,mV,schematic
vout_mismatch,slow_cold iload=0.02 vdd=1.6 sample 2,1402.6,mV,schematic
vout_mismatch,fast_hot iload=0.02 vdd=1.6 sample 1,1400.4,mV,schematic
dropout,slow_hot,129.97,mV,schematic
"]
expect values_count   {llength [datasheet::read_values $csv]} 5
expect values_row     {datasheet::row_values [datasheet::read_values $csv] vout_mismatch mV} \
    {slow_cold {1395.2 1402.6} fast_hot 1400.4}
expect values_corners {datasheet::run_corners [datasheet::read_values $csv]} {typical slow_cold fast_hot slow_hot}
expect values_bins    {
    datasheet::stack_bins [datasheet::row_values [datasheet::read_values $csv] vout_mismatch mV] 4
} {{1392 1 1} {1396 0 0} {1400 1 2}}
expect_failure values_missing  {datasheet::read_values [file join $scratch none.csv]}
expect_failure values_empty    {datasheet::read_values [file_with empty.csv ""]}
expect_failure values_header   {datasheet::read_values [file_with header.csv "row,value\nvout_1v6,1399\n"]}
expect_failure values_fields   {datasheet::read_values [file_with fields.csv "${header}vout_1v6,typical,1399,mV\n"]}
expect_failure values_number   {datasheet::read_values [file_with number.csv "${header}vout_1v6,typical,14o0,mV,schematic\n"]}
expect_failure values_blank    {datasheet::read_values [file_with blank.csv "${header}vout_1v6,typical,,mV,schematic\n"]}
expect_failure values_gap      {datasheet::read_values [file_with gap.csv "${header}vout_1v6,typical,1,mV,schematic\n\nq,typical,1,mV,schematic\n"]}
expect_failure values_no_rows  {datasheet::read_values [file_with only.csv $header]}
expect_failure values_row_none {datasheet::row_values [datasheet::read_values $csv] no_such_row mV}
expect_failure values_unit     {datasheet::row_values [datasheet::read_values $csv] vout_mismatch V}
expect values_statistic {datasheet::run_corners [datasheet::read_values [file_with statistic.csv \
    "${header}dropout,typical,107,mV,schematic\npath_fall,\"fast_cold, sigma/mean of 30 samples\",0.14,,schematic\n"]]} {typical fast_cold}
expect_failure values_typical  {datasheet::run_corners [datasheet::read_values [file_with corner.csv "${header}dropout,slow_hot,1,mV,schematic\n"]]}

# ---------------------------------------------------------------- data files
set good [file_with good.dat " 1.0000000000e+01 -9.9208017818e+01 \n 1.1220184543e+01 -9.8788766559e+01 \n"]
expect data_rows     {llength [datasheet::read_data $good 2]} 2
expect data_value    {lindex [datasheet::read_data $good 2] 1 1} -9.8788766559e+01
expect_failure data_missing  {datasheet::read_data [file join $scratch none.dat] 2}
expect_failure data_empty    {datasheet::read_data [file_with empty.dat "\n"] 2}
expect_failure data_garbled  {datasheet::read_data [file_with garbled.dat "1.0 2.0\n1.5 abc\n"] 2}
expect_failure data_nan      {datasheet::read_data [file_with nan.dat "1.0 2.0\n1.5 nan\n"] 2}
expect_failure data_short    {datasheet::read_data [file_with short.dat "1.0 2.0\n1.5\n"] 2}
expect_failure data_columns  {datasheet::read_data $good 4}
expect_failure data_single   {datasheet::read_data [file_with single.dat "1.0 2.0\n"] 2}

# ---------------------------------------------------------------- decks
set deck [file_with run.sp "* title\n.param vdd=1.6\n.param ramp_us = 10 t = {ramp_us*1u}\n.param vdd=1.8 iload=0.02\n"]
expect deck_last     {datasheet::deck_param $deck vdd} 1.8
expect deck_spaced   {datasheet::deck_param $deck ramp_us} 10
expect_failure deck_expression {datasheet::deck_param $deck t}
set cells [file_with cells.spice "* The cells of bench loop
* husreg_bias, extracted by Magic
.subckt husreg_bias VIN VSS
.ends
* husreg_ea
.subckt husreg_ea VIN VSS
.ends
* husreg_pass
.subckt husreg_pass VIN GATE VOUT
.ends
"]
expect netlist_kind {datasheet::netlist_kind $cells} "bias extracted, EA and pass schematic"
expect netlist_alike {datasheet::netlist_kind [list $cells $cells]} "bias extracted, EA and pass schematic"
set drawn [file_with drawn.spice "* husreg_ca, extracted by Magic\n.subckt husreg_ca A B\n.ends\n"]
expect_failure netlist_unlike   {datasheet::netlist_kind [list $cells $drawn]}
expect_failure netlist_reversed {datasheet::netlist_kind [list $drawn $cells]}
expect_failure netlist_none {datasheet::netlist_kind [file_with plain.spice ".subckt x a b\n.ends\n"]}
expect_failure netlist_empty {datasheet::netlist_kind {}}

# ---------------------------------------------------------------- replayed figures
set log "Circuit: regulation\nvout_mv = 1399.95\nnote = late\n  shifted = 1\nsettle_us = 4.2e+00\n"
expect log_figures {datasheet::log_figures $log} {vout_mv 1399.95 note late settle_us 4.2e+00}
set original {vout_mv 1399.95 settle_us 4.2 note late}
expect same_equal {datasheet::same_figures $original {settle_us 4.2000001 vout_mv 1399.95} replay} ""
expect_failure same_higher  {datasheet::same_figures $original {vout_mv 1400.95 settle_us 4.2} replay}
expect_failure same_lower   {datasheet::same_figures $original {vout_mv 1399.95 settle_us 2.1} replay}
expect_failure same_sign    {datasheet::same_figures {offset_mv 3.5} {offset_mv -3.5} replay}
expect_failure same_missing {datasheet::same_figures $original {vout_mv 1399.95} replay}
expect_failure same_garbled {datasheet::same_figures $original {vout_mv 1399.95 settle_us 4.2x} replay}
expect_failure same_nan     {datasheet::same_figures $original {vout_mv nan settle_us 4.2} replay}

# ---------------------------------------------------------------- wake-up
# EN at columns 3 and 4, rising through 0.9 V at 15 us; VOUT rises earlier
set en_rows {{0 0 0 0} {1e-5 0.2 1e-5 0} {2e-5 1.4 2e-5 1.8} {3e-5 1.4 3e-5 1.8}}
set en_pairs [lmap row $en_rows {lrange $row 2 3}]
expect rise_known    {expr {abs([datasheet::rise_time $en_pairs 0.9] - 1.5e-5) < 1e-12}} 1
expect rise_quarter  {expr {abs([datasheet::rise_time $en_pairs 0.45] - 1.25e-5) < 1e-12}} 1
expect rise_second   {datasheet::rise_time {{0 1} {1 0} {2 0} {3 2}} 1} 2.5
expect rise_vout     {expr {abs([datasheet::rise_time [lmap row $en_rows {lrange $row 0 1}] 0.9] - 1.5833333e-5) < 1e-11}} 1
expect_failure rise_falling {datasheet::rise_time {{0 1.8} {1 0} {2 0}} 0.9}
expect_failure rise_short   {datasheet::rise_time {{0 0} {1 0.8}} 0.9}
expect_failure rise_empty   {datasheet::rise_time {} 0.9}
expect_failure rise_level   {datasheet::rise_time $en_pairs 0.9x}
expect_failure rise_garbled {datasheet::rise_time {{0 0} {1 1.x8}} 0.9}

set datasheet::corners {typical slow_cold}
set wakeups {}
foreach {figure name folder vectors} [datasheet::replays] {
    if {$figure eq "wakeup"} { lappend wakeups $name $folder $vectors }
}
expect replays_wakeup {set wakeups} {wakeup_typical_0ma enable/typical_en_start_0_iload_0.0 {v(vout) v(en)}\
    wakeup_typical_20ma enable/typical_en_start_0_iload_0.02 {v(vout) v(en)}\
    wakeup_slow_cold_0ma enable/slow_cold_en_start_0_iload_0.0 {v(vout) v(en)}\
    wakeup_slow_cold_20ma enable/slow_cold_en_start_0_iload_0.02 {v(vout) v(en)}}

# a run folder of the enable bench as the sign-off leaves it
set datasheet::run  [file join $scratch run]
set datasheet::work [file join $scratch work]
set folder [file join $datasheet::run spec enable typical_en_start_0_iload_0.0]
file mkdir $folder [file join $datasheet::work plot]
file_with run/spec/enable/typical_en_start_0_iload_0.0/run.sp "enable\n.param vdd=1.8\n.control\nsave v(vout) i(vpin)\ntran 10n 1u\n.endc\n.end\n"
file_with run/spec/enable/typical_en_start_0_iload_0.0/cells.spice "* husreg_mode\n.subckt husreg_mode EN\n.ends\n"
file_with run/spec/enable/typical_en_start_0_iload_0.0/run.log "high_mv = 1413.6\n"
set here [pwd]
cd $datasheet::work
expect replay_deck {
    datasheet::replay_prepare wakeup_typical_0ma enable/typical_en_start_0_iload_0.0 {v(vout) v(en)}
    lrange [split [datasheet::read_text wakeup_typical_0ma/run.sp] \n] 3 5
} {{save v(vout) i(vpin) v(en)} {tran 10n 1u} {wrdata replay.dat v(vout) v(en)}}
expect replay_log {file exists wakeup_typical_0ma/run.log} 0
expect_failure replay_missing {
    datasheet::replay_prepare wakeup_typical_20ma enable/typical_en_start_0_iload_0.02 {v(vout) v(en)}
}

# the picture: time from EN at half of each run's VIN, folders of both loads
set datasheet::corners typical
expect_failure wakeup_no_20ma {datasheet::draw_wakeup schematic}
file mkdir wakeup_typical_20ma
fileutil::writeFile wakeup_typical_0ma/replay.dat [join [lmap row $en_rows {join $row}] \n]\n
file copy wakeup_typical_0ma/replay.dat wakeup_typical_0ma/run.sp wakeup_typical_20ma
expect wakeup_sim {string match "*. Replayed decks of signoff sim signoff/husreg.toml." \
    [datasheet::draw_wakeup schematic]} 1
set starts [regexp -all -inline {\(\$1-(\S+?)\)\*1e6} [datasheet::read_text plot/wakeup.gp]]
expect wakeup_start {lmap {- start} $starts {expr {abs($start - 1.5e-5) < 1e-12}}} {1 1}
fileutil::writeFile wakeup_typical_20ma/run.sp ".param vdd=0.9\n"
datasheet::draw_wakeup schematic
set starts [regexp -all -inline {\(\$1-(\S+?)\)\*1e6} [datasheet::read_text plot/wakeup.gp]]
expect wakeup_half_vin {lmap {- start} $starts {expr {abs($start - 1.5e-5) < 1e-12 ? "15" : abs($start - 1.25e-5) < 1e-12 ? "12.5" : $start}}} {15 12.5}
file_with run/report.json "{}"
expect wakeup_run {string match "*signoff run signoff/husreg.toml." [datasheet::draw_wakeup schematic]} 1
fileutil::writeFile wakeup_typical_20ma/run.sp ".param iload=0.02\n"
expect_failure wakeup_no_vdd {datasheet::draw_wakeup schematic}
fileutil::writeFile wakeup_typical_20ma/replay.dat "0 0\n1 1\n"
expect_failure wakeup_columns {datasheet::draw_wakeup schematic}
cd $here

expect_failure figure_unknown {datasheet::main {wakeup nosuch}}
expect_failure figure_no_run  {datasheet::main wakeup}

file delete -force $scratch
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
