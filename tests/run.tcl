#!/usr/bin/env tclsh
# ============================================================================
# run.tcl    measurement tests of the testbenches on stand-ins
# ============================================================================

set root     [file dirname [file dirname [file normalize [info script]]]]
set benches  [file join $root benches]
set stand_ins [file join $root tests cases]
set tmp_base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch  [file join $tmp_base husreg-tests-[pid]]
set time_limit 60

# ---------------------------------------------------------------- numbers
source [file join $root tools model_lib.tcl]
interp alias {} spice_number {} model::spice_number

# .param lines of a stand-in, as a dictionary
proc stand_in_params {file} {
    set params {}
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set params $name [spice_number $value]
        }
    }
    close $handle
    return $params
}

# times and values of the first PWL source of a stand-in, or of the one named
proc stand_in_pwl {file {source ""}} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set pattern {pwl\(([^)]*)\)}
    set what pwl
    if {$source ne ""} {
        set pattern "(?n)^$source\\s.*?$pattern"
        set what "pwl $source"
    }
    if {![regexp $pattern $text -> body]} { error "no $what in $file" }
    set points {}
    foreach word $body { lappend points [spice_number $word] }
    return $points
}

# ---------------------------------------------------------------- simulation
# Writes a run folder as signoff would, runs ngspice once and returns the
# printed figures, the error lines and the whole log. -init replaces the
# optran line of .spiceinit, and -optran drop removes the deck's own.
proc simulate {name deck stand_in params args} {
    global benches stand_ins scratch time_limit
    set init "optran 1 1 1 0 0 0"
    set deck_optran keep
    foreach {key value} $args {
        switch -- $key {
            -init   { set init $value }
            -optran { set deck_optran $value }
        }
    }
    set folder [file join $scratch $name]
    file mkdir [file join $folder spice]
    file copy -force [file join $stand_ins $stand_in] [file join $folder spice husreg.spice]

    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ngbehavior=hsa"
    puts $handle "set numdgt=10"
    puts $handle "setcs sourcepath = ( \$sourcepath '$folder' )"
    if {$init ne ""} { puts $handle $init }
    close $handle

    set handle [open [file join $benches $deck]]
    set lines [lrange [split [read $handle] \n] 1 end]
    close $handle
    # A block deck names its cells and gets them from signoff, so here the
    # stand-in is included in their place.
    set body {}
    if {![regexp -line {^\.include\s+spice/husreg\.spice} [join $lines \n]]} {
        lappend body ".include spice/husreg.spice"
    }
    foreach line $lines {
        if {$deck_optran eq "drop" && [regexp {^\s*optran\s} $line]} { continue }
        if {[regexp {^\.end\s*$} $line]} { continue }
        lappend body $line
    }
    set param_lines {}
    dict for {key value} $params { lappend param_lines ".param $key=$value" }

    set handle [open [file join $folder run.sp] w]
    puts $handle "* $name"
    puts $handle [join $param_lines \n]
    puts $handle [join $body \n]

    # as signoff does, the parameters again after the deck, so they win
    puts $handle [join $param_lines \n]
    puts $handle ".end"
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec timeout $time_limit ngspice -b run.sp </dev/null 2>@1} log]
    cd $here
    set figures {}
    set errors {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
        if {[regexp -nocase {^\s*error} $line]} { lappend errors [string trim $line] }
    }
    set handle [open [file join $folder run.log] w]
    puts $handle $log
    close $handle
    return [dict create figures $figures errors $errors status $status log $log]
}

# ---------------------------------------------------------------- checks
proc figure {result key} {
    set figures [dict get $result figures]
    if {![dict exists $figures $key]} { return "" }
    return [dict get $figures $key]
}

proc expect_clean {result} {
    upvar problems problems
    if {[dict get $result status]} { lappend problems "ngspice exited abnormally" }
    if {[llength [dict get $result errors]]} {
        lappend problems "ngspice: [lindex [dict get $result errors] 0]"
    }
}

proc expect_near {result key expected tolerance {kind rel}} {
    upvar problems problems
    upvar notes notes
    set value [figure $result $key]
    if {$value eq ""} { lappend problems "$key missing"; return }
    set limit [expr {$kind eq "rel" ? $tolerance * abs($expected) : $tolerance}]
    lappend notes [format "%s %.5g (%.5g)" $key $value $expected]
    if {abs($value - $expected) > $limit} {
        lappend problems [format "%s = %.6g, expected %.6g" $key $value $expected]
    }
}

proc expect_message {result pattern} {
    upvar problems problems
    if {![string match *$pattern* [dict get $result log]]} { lappend problems "no message \"$pattern\"" }
}

proc expect_absent {result key} {
    upvar problems problems
    upvar notes notes
    set value [figure $result $key]
    if {$value ne ""} { lappend problems "$key = $value printed" } else { lappend notes "$key absent" }
}

# ---------------------------------------------------------------- complex arithmetic
proc c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c* {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc real {x} { list [expr {double($x)}] 0.0 }
proc parallel {a b} { c/ [c* $a $b] [c+ $a $b] }
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc carg {a} { expr {atan2([lindex $a 1], [lindex $a 0]) * 180 / acos(-1)} }

# ---------------------------------------------------------------- reference loop gain
# Return ratio of the loop stand-in by nodal analysis, at either break.
proc loop_gain {p break_at f} {
    set s    [list 0.0 [expr {2 * acos(-1) * $f}]]
    set one  [real 1]
    foreach key {gm1 gm2 gm3 r1 c1 rg r2 c2 rd1 rd2 rin rc cc cd} {
        set $key [dict get $p loop_$key]
    }
    set zc1  [c/ $one [c* $s [real $c1]]]
    set zc2  [c/ $one [c* $s [real $c2]]]
    set zcc  [c/ $one [c* $s [real $cc]]]
    set zg   [parallel [real $r1] $zc1]
    set z2   [parallel [real $r2] $zc2]
    set zin  [parallel [real $rin] [c+ [real $rc] $zcc]]
    set hp   [c/ [real $rc] [c+ [real $rc] $zcc]]
    set zlow [parallel [real $rd2] [c/ $one [c* $s [real $cd]]]]
    set zdiv [parallel [real $rd1] $zlow]
    set k    [c/ $zlow [c+ [real $rd1] $zlow]]
    set gain2 [c* [real $gm2] $z2]

    if {$break_at eq "main"} {
        set zn    [parallel $zg [real $rg]]
        set local [c+ $one [c* [c* $zn [real $gm3]] $gain2]]
        set a     [c/ [c* [c* [c* $k [real $gm1]] $hp] [c* $gain2 $zn]] $local]
        return [c* $a [c/ $zin [c+ $zin $zdiv]]]
    }
    set beta [c* $k [c/ $zin [c+ $zin $zdiv]]]
    set a    [c* [c* $zg [c+ [c* [c* [real $gm1] $hp] $beta] [real $gm3]]] $gain2]
    return [c* $a [c/ [real $rg] [c+ [real $rg] $zg]]]
}

# first falling crossing of |T| = 1 and the margin there, or {} if none
proc loop_margin {p break_at} {
    set per_decade 200
    set previous {}
    for {set i 0} {$i <= 9 * $per_decade} {incr i} {
        set f [expr {10 ** (double($i) / $per_decade)}]
        set t [loop_gain $p $break_at $f]
        if {$previous eq ""} {
            set phase [carg $t]
            if {[lindex $t 0] < 0 && $phase > 0} { set phase [expr {$phase - 360}] }
        } else {
            lassign $previous f_last t_last phase_last
            set step [expr {[carg $t] - [carg $t_last]}]
            set step [expr {$step - 360 * round($step / 360.0)}]
            set phase [expr {$phase_last + $step}]
            if {[cabs $t_last] >= 1 && [cabs $t] < 1} {
                set low $f_last
                set high $f
                for {set n 0} {$n < 60} {incr n} {
                    set mid [expr {sqrt($low * $high)}]
                    if {[cabs [loop_gain $p $break_at $mid]] >= 1} { set low $mid } else { set high $mid }
                }
                set step [expr {[carg [loop_gain $p $break_at $low]] - [carg $t_last]}]
                set step [expr {$step - 360 * round($step / 360.0)}]
                set margin [expr {180 + $phase_last + $step}]
                return [list [expr {$margin - 360 * floor(($margin + 180) / 360.0)}] $low]
            }
        }
        set previous [list $f $t $phase]
    }
    return {}
}

# ---------------------------------------------------------------- reference start-up
# Peak, mean of the last 20 us and last exit from the 15 mV band of a PWL.
proc pwl_value {points time} {
    set last_t 0.0
    set last_v 0.0
    foreach {t v} $points {
        if {$time <= $t} {
            if {$t == $last_t} { return $v }
            return [expr {$last_v + ($v - $last_v) * ($time - $last_t) / ($t - $last_t)}]
        }
        set last_t $t
        set last_v $v
    }
    return $last_v
}

proc pwl_startup {points t_stop} {
    set peak 0.0
    set last_out 0.0
    set last_t 0.0
    set last_v 0.0
    foreach {t v} $points {
        if {$t > $t_stop} { set v [pwl_value $points $t_stop]; set t $t_stop }
        if {$v > $peak} { set peak $v }
        set outside [expr {abs($v - 1.4) > 0.015}]
        if {$outside} {
            set last_out $t
        } elseif {abs($last_v - 1.4) > 0.015} {
            set edge [expr {$last_v > 1.4 ? 1.415 : 1.385}]
            set last_out [expr {$last_t + ($edge - $last_v) * ($t - $last_t) / ($v - $last_v)}]
        }
        set last_t $t
        set last_v $v
        if {$t >= $t_stop} { break }
    }
    set sum 0.0
    set count 2000
    for {set i 0} {$i < $count} {incr i} {
        set sum [expr {$sum + [pwl_value $points [expr {$t_stop - 20e-6 * ($i + 0.5) / $count}]]}]
    }
    return [list $peak [expr {$sum / $count}] $last_out]
}

# ---------------------------------------------------------------- reference steps
# Corners of a PWL inside a window, with the values at both ends
proc pwl_window {points from to} {
    set window [list $from [pwl_value $points $from]]
    foreach {t v} $points {
        if {$t > $from && $t < $to} { lappend window $t $v }
    }
    lappend window $to [pwl_value $points $to]
}

# Mean from 10 us to the event, extremes after it, settling against
# 1.400 V +- 15 mV and the range of the last 50 us, exact for a PWL.
proc pwl_steps {points t_event t_stop} {
    set before [pwl_window $points 10e-6 $t_event]
    set area 0.0
    foreach {t1 v1} [lrange $before 0 end-2] {t2 v2} [lrange $before 2 end] {
        set area [expr {$area + ($v1 + $v2) * ($t2 - $t1) / 2}]
    }
    set mean [expr {$area / ($t_event - 10e-6)}]

    set after [pwl_window $points $t_event $t_stop]
    set values {}
    foreach {t v} $after { lappend values $v }
    set high [tcl::mathfunc::max {*}$values]
    set low  [tcl::mathfunc::min {*}$values]

    set last_out [pwl_last_exit $points $t_event $t_stop]
    set settle [expr {$last_out eq "" ? 0.0 : $last_out - $t_event}]

    set values {}
    foreach {t v} [pwl_window $points [expr {$t_stop - 50e-6}] $t_stop] { lappend values $v }
    set late [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [list $mean $high $low $settle $late]
}

# a sine from t = 0 as PWL points, 5 ns apart
proc sine_points {offset amplitude freq t_stop} {
    set points {}
    set count [expr {round($t_stop / 5e-9)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$t_stop * $i / $count}]
        lappend points $t [expr {$offset + $amplitude * sin(2 * acos(-1) * $freq * $t)}]
    }
    return $points
}

# the five figures of the steps deck against a path
proc expect_steps {result points} {
    upvar problems problems
    upvar notes notes
    lassign [pwl_steps $points 20e-6 320e-6] mean high low settle late
    expect_near $result before_mv     [expr {1000 * $mean}]   0.05 abs
    expect_near $result high_mv       [expr {1000 * $high}]   0.05 abs
    expect_near $result low_mv        [expr {1000 * $low}]    0.05 abs
    expect_near $result settle_us     [expr {1e6 * $settle}]  0.01 abs
    expect_near $result late_range_mv [expr {1000 * $late}]   0.05 abs
}

# ---------------------------------------------------------------- reference enable
proc pwl_extremes {points from to} {
    set values {}
    foreach {t v} [pwl_window $points $from $to] { lappend values $v }
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

proc pwl_mean {points from to} {
    set window [pwl_window $points $from $to]
    set area 0.0
    foreach {t1 v1} [lrange $window 0 end-2] {t2 v2} [lrange $window 2 end] {
        set area [expr {$area + ($v1 + $v2) * ($t2 - $t1) / 2}]
    }
    return [expr {$area / ($to - $from)}]
}

# last exit from 1.400 V +- 15 mV after from, or "" if never outside
proc pwl_last_exit {points from to} {
    set window [pwl_window $points $from $to]
    set last_out ""
    if {abs([lindex $window 1] - 1.4) > 0.015} { set last_out $from }
    foreach {t1 v1} [lrange $window 0 end-2] {t2 v2} [lrange $window 2 end] {
        if {abs($v2 - 1.4) > 0.015} {
            set last_out $t2
        } elseif {abs($v1 - 1.4) > 0.015} {
            set edge [expr {$v1 > 1.4 ? 1.415 : 1.385}]
            set last_out [expr {$t1 + ($edge - $v1) * ($t2 - $t1) / ($v2 - $v1)}]
        }
    }
    return $last_out
}

# Figures of the enable deck for the stand-in's VOUT and VIN pin paths. The
# event is at 10 us, the run ends at 220 us, and settling counts from EN's
# return when it comes back.
proc enable_expected {vout current params} {
    set t_event 10e-6
    set t_stop  220e-6
    set t_late  [expr {$t_stop - 50e-6}]
    set t_ref   $t_event
    if {[dict get $params en_low_us] > 0} {
        set t_ref [expr {$t_event + 1e-6 * [dict get $params en_low_us]}]
    }
    lassign [pwl_extremes $vout $t_event $t_stop] low high
    lassign [pwl_extremes $vout $t_late $t_stop] late_low late_high
    lassign [pwl_extremes $current $t_event $t_stop] least
    set last_out [pwl_last_exit $vout $t_event $t_stop]
    if {$last_out eq ""} { set last_out $t_event }
    return [dict create \
        high_mv       [expr {1000 * $high}] \
        late_range_mv [expr {1000 * ($late_high - $late_low)}] \
        end_mv        [expr {1000 * [pwl_mean $vout $t_late $t_stop]}] \
        off_200us_mv  [expr {1000 * [pwl_value $vout [expr {$t_event + 200e-6}]]}] \
        iin_min_ua    [expr {1e6 * $least}] \
        iin_ua        [expr {1e6 * [pwl_mean $current $t_late $t_stop]}] \
        settle_us     [expr {1e6 * ($last_out - $t_ref)}]]
}

# Current into IBIAS from the deck's 5 uA and 10 Mohm, with the stand-in's
# short across the pin while EN ends low.
proc enable_ibias {p params} {
    set vdd  [dict get $params vdd]
    set load [dict get $p en_rbias]
    if {[dict get $params en_start] == 1 && [dict get $params en_low_us] == 0} {
        set load [expr {$load * [dict get $p en_ron] / ($load + [dict get $p en_ron])}]
    }
    set vpin [expr {(5e-6 + $vdd / 10e6) / (1 / 10e6 + 1.0 / $load)}]
    return [expr {1e6 * $vpin / $load}]
}

# ---------------------------------------------------------------- reference step response
# Second-order step response averaged over the 1 us edge of the deck's step.
proc step_overshoot {zeta fn} {
    set w  [expr {2 * acos(-1) * $fn}]
    set wd [expr {$w * sqrt(1 - $zeta * $zeta)}]
    set edge 1e-6
    set best 0.0
    set t_peak [expr {acos(-1) / $wd + $edge / 2}]
    for {set i -500} {$i <= 500} {incr i} {
        set t [expr {$t_peak + $i * 5e-9}]
        set sum 0.0
        set parts 50
        for {set j 0} {$j < $parts} {incr j} {
            set tau [expr {$t - $edge * ($j + 0.5) / $parts}]
            if {$tau <= 0} { continue }
            set sum [expr {$sum + 1 - exp(-$zeta * $w * $tau) * (cos($wd * $tau) + $zeta * $w / $wd * sin($wd * $tau))}]
        }
        set y [expr {$sum / $parts}]
        if {$y > $best} { set best $y }
    }
    return [expr {100 * ($best - 1)}]
}

# ---------------------------------------------------------------- reference supply rejection
# Rejection of a feedthrough stand-in at f, its form named by its parameters:
# a resonance (psrr_f0, psrr_q), a pole (psrr_fp) or a zero (psrr_fz).
proc stand_in_psrr {p f} {
    set gain [dict get $p psrr_gain]
    if {[dict exists $p psrr_f0]} {
        set x [expr {$f / [dict get $p psrr_f0]}]
        set gain [expr {$gain / hypot(1, [dict get $p psrr_q] * ($x - 1 / $x))}]
    } elseif {[dict exists $p psrr_fp]} {
        set gain [expr {$gain / hypot(1, $f / [dict get $p psrr_fp])}]
    } else {
        set gain [expr {$gain * hypot(1, $f / [dict get $p psrr_fz])}]
    }
    expr {-20 * log10($gain)}
}

# least rejection from 10 Hz to 1 kHz, both ends included
proc band_psrr {p} {
    set per_decade 5000
    set least Inf
    for {set i 0} {$i <= 2 * $per_decade} {incr i} {
        set value [stand_in_psrr $p [expr {10 * 10 ** (double($i) / $per_decade)}]]
        if {$value < $least} { set least $value }
    }
    return $least
}

# ---------------------------------------------------------------- cases
set cases {}
proc case {name deck stand_in params script} {
    lappend ::cases [list $name $deck $stand_in $params $script]
}

# loops
# Only loop_sense feeds a path from SENSE (its local gm3), so opening the
# coupling removes that path there and changes nothing in the others.
foreach stand_in {loop_two_pole loop_coupled loop_unstable loop_sense} {
    case $stand_in loop.spice $stand_in.spice {vdd 1.8 iload 0.02} {
        expect_clean $result
        set opened $p
        if {$name eq "loop_sense"} { dict set opened loop_gm3 0 }
        lassign [loop_margin $p main] pm fc
        lassign [loop_margin $p gate] pm_gate
        lassign [loop_margin $opened main] pm_open fc_open
        lassign [loop_margin $opened gate] pm_gate_open
        expect_near $result pm_deg            $pm           1.0 abs
        expect_near $result crossover_hz      $fc           0.02
        expect_near $result pm_gate_deg       $pm_gate      1.0 abs
        expect_near $result pm_open_deg       $pm_open      1.0 abs
        expect_near $result crossover_open_hz $fc_open      0.02
        expect_near $result pm_gate_open_deg  $pm_gate_open 1.0 abs
    }
}

# integrator below the sweep: near -90 deg at 1 Hz, still negative feedback
case loop_slow_pole loop.spice loop_slow_pole.spice {vdd 1.8 iload 0.02} {
    expect_clean $result
    lassign [loop_margin $p gate] pm_gate fc_gate
    expect_near $result pm_gate_deg $pm_gate 1.0 abs
}

case loop_positive loop.spice loop_positive.spice {vdd 1.8 iload 0.0} {
    expect_clean $result
    if {[regexp -all {No. of Data Rows} [dict get $result log]] != 8} { lappend problems "not every analysis ran" }
    foreach key {pm_deg pm_gate_deg pm_open_deg pm_gate_open_deg} {
        set value [figure $result $key]
        if {$value ne "" && $value >= 45} { lappend problems "$key = $value passes" }
        lappend notes "$key [expr {$value eq "" ? "absent" : $value}]"
    }
}

case loop_low_gain loop.spice loop_low_gain.spice {vdd 1.6 iload 0.0} {
    expect_absent $result pm_deg
    expect_absent $result crossover_hz
    expect_absent $result pm_gate_deg
    expect_absent $result pm_open_deg
    expect_absent $result crossover_open_hz
    expect_absent $result pm_gate_open_deg
    expect_message $result "main break never falls through 1"
    expect_message $result "gate break never falls through 1"
}

# start-up
foreach {stand_in ramp} {startup_known 10 startup_slow 1000 startup_early 10} {
    case $stand_in startup.spice $stand_in.spice [list vdd 1.8 iload 0.02 ramp_us $ramp] {
        expect_clean $result
        set ramp [expr {[dict get $params ramp_us] * 1e-6}]
        lassign [pwl_startup [stand_in_pwl $file] [expr {$ramp + 500e-6}]] peak mean last_out
        set settle [expr {max(0.0, ($last_out - $ramp) * 1e6)}]
        expect_near $result vout_mv [expr {1000 * $mean}] 0.01
        expect_near $result peak_mv [expr {1000 * $peak}] 0.01
        if {$settle == 0} {
            expect_near $result settle_us 0.0 1e-3 abs
        } else {
            expect_near $result settle_us $settle 0.01
        }
    }
}

# out of dropout: the ramp ends earlier, by the share of vdd already there
case startup_recovery startup.spice startup_recovery.spice {vdd 1.8 iload 0.0 ramp_us 10 vin_start 1.3} {
    expect_clean $result
    set ramp [expr {[dict get $params ramp_us] * 1e-6 * (1 - [dict get $params vin_start] / [dict get $params vdd])}]
    lassign [pwl_startup [stand_in_pwl $file] [expr {$ramp + 500e-6}]] peak mean last_out
    expect_near $result vout_mv [expr {1000 * $mean}] 0.01
    expect_near $result peak_mv [expr {1000 * $peak}] 0.01
    expect_near $result settle_us [expr {($last_out - $ramp) * 1e6}] 0.01
}

case startup_ringing startup.spice startup_ringing.spice {vdd 1.6 iload 0.0 ramp_us 10} {
    expect_clean $result
    if {[figure $result vout_mv] eq ""} { lappend problems "the transient did not finish" }
    set value [figure $result settle_us]
    if {$value ne "" && $value <= 200} { lappend problems "settle_us = $value passes" }
    lappend notes "settle_us [expr {$value eq "" ? "absent" : $value}]"
}

# reference step
foreach stand_in {refstep_ringing refstep_damped} {
    case $stand_in refstep.spice $stand_in.spice {vdd 1.8 iload 0.02} {
        expect_clean $result
        set expected [step_overshoot [dict get $p step_zeta] [dict get $p step_fn]]
        expect_near $result overshoot_pct $expected 0.01
    }
}

# load step: the deepest dip and the highest peak, in either order
foreach stand_in {loadstep_known loadstep_late} {
    case $stand_in loadstep.spice $stand_in.spice {vdd 1.8} {
        expect_clean $result
        set points [stand_in_pwl $file]
        set light [pwl_value $points 15e-6]
        set low 10.0
        set high 0.0
        foreach {t v} $points {
            if {$t >= 20e-6 && $t <= 60e-6 && $v < $low} { set low $v }
            if {$t >= 60e-6 && $v > $high} { set high $v }
        }
        expect_near $result undershoot_mv [expr {1000 * ($light - $low)}] 0.01
        expect_near $result overshoot_mv  [expr {1000 * ($high - $light)}] 0.01
    }
}

case loadstep_unwired loadstep.spice loadstep_unwired.spice {vdd 1.8} {
    expect_absent $result undershoot_mv
    expect_message $result "Too many parameters for subcircuit"
}

# steps: both orders of the extremes, both band edges, a limit cycle
foreach {stand_in params} {
    steps_dip_first   {vdd 1.6  istep 0.02}
    steps_peak_first  {vdd 1.6  istep -0.02}
    steps_slow_above  {vdd 1.6  vstep 0.35 iload 0.02}
    steps_slow_below  {vdd 1.95 vstep -0.35 iload 0.02}
    steps_quiet       {vdd 1.8  istep 0.002}
} {
    case $stand_in steps.spice $stand_in.spice $params {
        expect_clean $result
        expect_steps $result [stand_in_pwl $file]
    }
}

case steps_limit_cycle steps.spice steps_limit_cycle.spice {vdd 1.6 istep 0.02} {
    expect_clean $result
    set points [sine_points [dict get $p cycle_offset] [dict get $p cycle_amplitude] [dict get $p cycle_freq] 320e-6]
    expect_steps $result $points
}

case steps_unwired steps.spice steps_unwired.spice {vdd 1.6 istep 0.02} {
    foreach key {before_mv high_mv low_mv settle_us late_range_mv} { expect_absent $result $key }
    expect_message $result "Too many parameters for subcircuit"
}

case steps_missing steps.spice steps_missing.spice {vdd 1.6 istep 0.02} {
    foreach key {before_mv high_mv low_mv settle_us late_range_mv} { expect_absent $result $key }
    expect_message $result "unknown subckt"
}

# dropout
foreach stand_in {dropout_5ohm dropout_8ohm} {
    case $stand_in dropout.spice $stand_in.spice {vdd 1.8} {
        expect_clean $result
        expect_near $result dropout_mv [expr {1000 * 0.020 * [dict get $p drop_ron]}] 0.01
    }
}

case dropout_stiff dropout.spice dropout_stiff.spice {vdd 1.8} {
    expect_absent $result dropout_mv
    expect_message $result "never fell to 99%"
}

# line
case line_curved line.spice line_curved.spice {vdd 1.8 iload 0.02} {
    expect_clean $result
    set gain [dict get $p line_gain]
    set peak [dict get $p line_peak]
    set values {}
    foreach vin {1.6 1.95} { lappend values [expr {-$gain * ($vin - $peak) ** 2}] }
    if {$peak > 1.6 && $peak < 1.95} { lappend values 0.0 }
    set expected [expr {1000 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
    expect_near $result line_mv $expected 0.01
}

# quiescent current
case quiescent_resistor quiescent.spice quiescent_resistor.spice {vdd 1.8} {
    expect_clean $result
    set vdd [dict get $params vdd]
    set expected [expr {1e6 * ($vdd / [dict get $p quiet_r] + 5e-6 + $vdd / 10e6)}]
    expect_near $result iq_ua $expected 0.002
}

# supply rejection
case psrr_zero psrr.spice psrr_zero.spice {vdd 1.8 iload 0.02} {
    expect_clean $result
    foreach {key f} {psrr_1k_db 1e3 psrr_10k_db 1e4 psrr_100k_db 1e5} {
        expect_near $result $key [stand_in_psrr $p $f] 0.05 abs
    }
}

# A resonance with a Q of 10 midway between two points of the sweep reads
# 0.06 dB low at 200 points a decade, and 3.2 dB low at 20.
case psrr_peak psrr.spice psrr_peak.spice {vdd 1.8 iload 0.02} {
    expect_clean $result
    expect_near $result psrr_min_db [band_psrr $p] 0.08 abs
    expect_near $result psrr_10k_db [stand_in_psrr $p 1e4] 0.05 abs
}

# least rejection at the band's low end and at its high end, each 0.1 dB
# below the point next to it
foreach stand_in {psrr_falling psrr_rising} {
    case $stand_in psrr.spice $stand_in.spice {vdd 1.8 iload 0.02} {
        expect_clean $result
        expect_near $result psrr_min_db [band_psrr $p] 0.02 abs
        expect_near $result psrr_10k_db [stand_in_psrr $p 1e4] 0.05 abs
    }
}

case psrr_no_vout psrr.spice psrr_no_vout.spice {vdd 1.8 iload 0.02} {
    foreach key {psrr_1k_db psrr_10k_db psrr_100k_db psrr_min_db} { expect_absent $result $key }
    expect_message $result "meas ac gain_band*failed"
}

# regulation
case regulation_source regulation.spice regulation_source.spice {vdd 1.6 iload 0.02} {
    expect_clean $result
    set rload [expr {1.4 / [dict get $params iload]}]
    set rdiv  [expr {2 * [dict get $p reg_rhalf]}]
    set rsum  [expr {$rload * $rdiv / ($rload + $rdiv)}]
    set vout  [expr {(1.4 + [dict get $p reg_offset]) * $rsum / ($rsum + [dict get $p reg_rout])}]
    expect_near $result vout_mv        [expr {1000 * $vout}] 1e-4
    expect_near $result vfb_error_mv   [expr {1000 * ($vout / 2 - 0.7)}] 1e-3 abs
    expect_near $result vrefv_error_mv [expr {1000 * [dict get $p reg_vrefv]}] 1e-3 abs
}

case regulation_no_vrefv regulation.spice regulation_no_vrefv.spice {vdd 1.6 iload 0.02} {
    expect_absent $result vrefv_error_mv
    expect_message $result "vector xdut.vrefv is not available"
}

# An operating point with no solution must void the deck. The second run
# shows what the same deck prints with its optran line removed, where ngspice
# falls back to a transient and reports the state it reached.
case regulation_no_solution regulation.spice regulation_no_solution.spice {vdd 1.6 iload 0.02} {
    expect_absent $result vout_mv
    expect_message $result "operating point could not be simulated"
    set other [simulate ${name}_without regulation.spice $file_name $params -init "" -optran drop]
    set value [figure $other vout_mv]
    lappend notes "without optran [expr {$value eq "" ? "no vout_mv" : "vout_mv $value"}]"
}

# ---------------------------------------------------------------- divider
# Both amplifier inputs on VFB load the lower resistor with their own one.
case div_known div_ratio.spice div_known.spice {vdd 1.8} {
    expect_clean $result
    set load  [expr {[dict get $p div_rgate] / 2.0}]
    set lower [expr {[dict get $p div_rbot] * $load / ([dict get $p div_rbot] + $load)}]
    set ratio [expr {$lower / ([dict get $p div_rtop] + $lower)}]
    expect_near $result ratio_error_pct [expr {100 * ($ratio - 0.5) / 0.5}] 1e-4
}

case div_no_vfb div_ratio.spice div_no_vfb.spice {vdd 1.8} {
    expect_absent $result ratio_error_pct
    expect_message $result "Too many parameters for subcircuit"
}

# ---------------------------------------------------------------- correction amplifier
# The follower copies VREFV to INN, so the loop settles at A/(1+A) of the
# shifted reference.
case ca_known ca_offset.spice ca_known.spice {vdd 1.8} {
    expect_clean $result
    set gain  [dict get $p ca_gain]
    set vrefv [expr {(0.7 + [dict get $p ca_vos]) * $gain / (1 + $gain)}]
    expect_near $result offset_mv [expr {1000 * ($vrefv - 0.7)}] 1e-3
}

case ca_no_out ca_offset.spice ca_no_out.spice {vdd 1.8} {
    expect_absent $result offset_mv
    expect_message $result "check node vrefv"
}

# ---------------------------------------------------------------- bias
case bias_known bias_lines.spice bias_known.spice {vdd 1.8} {
    expect_clean $result
    set expected [expr {1e6 * [dict get $p bias_gm] * [dict get $p bias_vsg]}]
    expect_near $result pbias_unit_ua $expected 1e-4
}

case bias_no_pbias bias_lines.spice bias_no_pbias.spice {vdd 1.8} {
    expect_absent $result pbias_unit_ua
    expect_message $result "Too many parameters for subcircuit"
}

# ---------------------------------------------------------------- margins
# Regulating state of the margins stand-ins, found by iterating on VFB, and
# the trip and edges where each part moves 10 nA at VREFV.
proc margins_expected {p params} {
    foreach key {gp vt gain rest eos gm vos i0 v0 slope gc high low} {
        set $key [dict get $p mg_$key]
    }
    set vin   [dict get $params vdd]
    set rload [expr {1.4 / [dict get $params iload]}]
    set vref  0.7
    set ith   10e-9
    set vfb   [expr {$vref + $vos}]
    for {set i 0} {$i < 100} {incr i} {
        set vout   [expr {2 * $vfb}]
        set gate   [expr {$vin - $vt - ($vout / $rload + $vout / 20e3) / $gp}]
        set vrefv  [expr {$vfb - $eos - ($gate - $rest) / $gain}]
        set detect [expr {$i0 * exp(($v0 - $gate) / $slope)}]
        set clamp  [expr {$gc * (max($vrefv - $vref - $high, 0) - max($vref - $low - $vrefv, 0))}]
        set vfb    [expr {$vref + $vos - ($detect + $clamp) / $gm}]
    }
    set trip [expr {$v0 - $slope * log($ith / $i0 + exp(($v0 - $vin) / $slope))}]
    set top  [expr {$vref + $high + $ith / $gc}]
    set foot [expr {$vref - $low - $ith / $gc}]
    return [dict create \
        detector_trip_mv     [expr {1000 * $trip}] \
        detector_margin_mv   [expr {1000 * ($gate - $trip)}] \
        clamp_high_mv        [expr {1000 * ($top - $vref)}] \
        clamp_high_margin_mv [expr {1000 * ($top - $vrefv)}] \
        clamp_low_mv         [expr {1000 * ($foot - $vref)}] \
        clamp_low_margin_mv  [expr {1000 * ($vrefv - $foot)}]]
}

set margin_figures {detector_trip_mv detector_margin_mv clamp_high_mv clamp_high_margin_mv clamp_low_mv clamp_low_margin_mv}

# unequal margins on both sides, then the detector and the bottom edge
# already acting in regulation, so that both margins read negative
foreach stand_in {margins_known margins_acting} {
    case $stand_in margins.spice $stand_in.spice {vdd 1.6 iload 0.02} {
        expect_clean $result
        dict for {key value} [margins_expected $p $params] {
            expect_near $result $key $value 0.05 abs
        }
    }
}

case margins_no_vrefv margins.spice margins_no_vrefv.spice {vdd 1.6 iload 0.02} {
    foreach key $margin_figures { expect_absent $result $key }
    expect_message $result "the detector never trips"
    expect_message $result "the clamp shows no bottom edge"
    expect_message $result "the clamp shows no top edge"
}

# ---------------------------------------------------------------- transient path
# Each side of the path stand-ins is a capacitor into a resistor, the fall
# side with an optional low-pass of path_tlp after it. Beyond its dead zone
# the resistor's current times a gain pulls OUT down or sinks from VOUT, and
# cx and gx couple SENSE into OUT.

# Current of a high-pass of tau1 and a low-pass of tau2 per farad, for SENSE
# moving by t^2/2 (order 2) or by t (order 1) from rest
proc path_response {order t tau1 tau2} {
    set e1 [expr {$tau1 * exp(-$t / $tau1)}]
    set e2 [expr {$tau2 == 0 ? 0.0 : $tau2 * exp(-$t / $tau2)}]
    if {$order == 2} {
        return [expr {$t - $tau1 - $tau2 + ($tau1 * $e1 - $tau2 * $e2) / ($tau1 - $tau2)}]
    }
    return [expr {1 - ($e1 - $e2) / ($tau1 - $tau2)}]
}

# pull-down and sink at time t of the parabolas
proc path_pull {p acc t} {
    dict with p {
        set tlp [expr {[info exists path_tlp] ? $path_tlp : 0.0}]
        set drive [expr {$path_cf * $acc * [path_response 2 $t [expr {$path_rf * $path_cf}] $tlp]}]
        return [expr {$path_fgain * max($drive - $path_fdz, 0) + $path_cx * $acc * $t + $path_gx * $acc * $t * $t / 2}]
    }
}

proc path_sink {p acc t} {
    dict with p {
        set drive [expr {$path_cr * $acc * [path_response 2 $t [expr {$path_rr * $path_cr}] 0]}]
        return [expr {$path_rgain * max($drive - $path_rdz, 0)}]
    }
}

# first time at which a current rising with time reaches 1 uA
proc path_crossing {what p acc stop} {
    set low 0.0
    set high $stop
    for {set i 0} {$i < 100} {incr i} {
        set mid [expr {($low + $high) / 2}]
        if {[$what $p $acc $mid] >= 1e-6} { set high $mid } else { set low $mid }
    }
    return $high
}

# Every figure of the path deck for a stand-in. Both edge responses still
# rise at the end of the edge, so their largest values lie there.
proc path_expected {p sweep vdd} {
    foreach key {acc_fall acc_rise fall_stop rise_stop edge_time edge_down edge_up} {
        set $key [dict get $sweep $key]
    }
    set tlp [expr {[dict exists $p path_tlp] ? [dict get $p path_tlp] : 0.0}]
    set idle 0.0
    for {set i 1} {$i <= 9} {incr i} { set idle [expr {$idle + [dict get $p path_idle$i]}] }
    dict with p {
        set gate [expr {$vdd - $path_vt - 1.4 / (2 * $path_rdiv) / $path_gp}]
        set down [expr {$edge_down / $edge_time}]
        set up   [expr {$edge_up / $edge_time}]
        set drive [expr {$path_cf * $down * [path_response 1 $edge_time [expr {$path_rf * $path_cf}] $tlp]}]
        set pulldown [expr {$path_fgain * max($drive - $path_fdz, 0) + $path_cx * $down + $path_gx * $edge_down}]
        set drive [expr {$path_cr * $up * [path_response 1 $edge_time [expr {$path_rr * $path_cr}] 0]}]
        set sink [expr {$path_rgain * max($drive - $path_rdz, 0)}]
        set c_equiv $path_cx
        set gm_equiv $path_gx
    }
    set t_fall [path_crossing path_pull $p $acc_fall $fall_stop]
    set t_rise [path_crossing path_sink $p $acc_rise $rise_stop]
    return [dict create \
        gate_mv           [expr {1000 * $gate}] \
        idle_ua           [expr {1e6 * $idle}] \
        c_equiv_pf        [expr {1e12 * $c_equiv}] \
        gm_equiv_us       [expr {1e6 * $gm_equiv}] \
        fall_deadzone_vus [expr {1e-6 * $acc_fall * $t_fall}] \
        rise_deadzone_vus [expr {1e-6 * $acc_rise * $t_rise}] \
        pulldown_20mv_ua  [expr {1e6 * $pulldown}] \
        sink_fast_ua      [expr {1e6 * $sink}]]
}

set path_figures {gate_mv idle_ua c_equiv_pf gm_equiv_us fall_deadzone_vus rise_deadzone_vus pulldown_20mv_ua sink_fast_ua}

# rest currents of both signs, and a pull-down that goes on rising after
# its 100 ns window
foreach stand_in {path_known path_lagging} {
    case $stand_in path.spice $stand_in.spice {vdd 1.8} {
        expect_clean $result
        set sweep [stand_in_params [file join $benches path.spice]]
        dict for {key value} [path_expected $p $sweep [dict get $params vdd]] {
            expect_near $result $key $value 1e-3
        }
    }
}

# a path that answers each edge on the wrong output
case path_reversed path.spice path_reversed.spice {vdd 1.8} {
    expect_clean $result
    expect_absent $result fall_deadzone_vus
    expect_absent $result rise_deadzone_vus
    expect_message $result "pull-down never rises 1 uA above rest"
    expect_message $result "sink never rises 1 uA above rest"
    expect_near $result pulldown_20mv_ua 0.0 1e-3 abs
    expect_near $result sink_fast_ua     0.0 1e-3 abs
}

case path_no_sense path.spice path_no_sense.spice {vdd 1.8} {
    foreach key $path_figures { expect_absent $result $key }
    expect_message $result "Too many parameters for subcircuit"
}

# ---------------------------------------------------------------- EN
set enable_figures {high_mv late_range_mv end_mv off_200us_mv iin_min_ua iin_ua ibias_ua settle_us}

# wake-up, a 30 us pulse, a fall with reverse pin current, and an output
# that leaves the band again before the end
foreach {stand_in params} {
    enable_wakeup {vdd 1.8  iload 0.02 en_start 0 en_low_us 0}
    enable_pulse  {vdd 1.6  iload 0.02 en_start 1 en_low_us 30}
    enable_fall   {vdd 1.95 iload 0    en_start 1 en_low_us 0}
    enable_drift  {vdd 1.8  iload 0    en_start 0 en_low_us 0}
} {
    case $stand_in enable.spice $stand_in.spice $params {
        expect_clean $result
        set expected [enable_expected [stand_in_pwl $file vpath] [stand_in_pwl $file ipin] $params]
        foreach key {high_mv late_range_mv end_mv off_200us_mv} {
            expect_near $result $key [dict get $expected $key] 0.01 abs
        }
        expect_near $result iin_min_ua [dict get $expected iin_min_ua] 5e-4 abs
        expect_near $result iin_ua     [dict get $expected iin_ua]     5e-4 abs
        expect_near $result settle_us  [dict get $expected settle_us]  0.01 abs
        expect_near $result ibias_ua   [enable_ibias $p $params]       1e-4
    }
}

# With nothing on VOUT the output never settles, so settling counts the
# whole run.
case enable_open_vout enable.spice enable_open_vout.spice {vdd 1.8 iload 0 en_start 0 en_low_us 0} {
    expect_clean $result
    expect_near $result high_mv   0.0   0.01 abs
    expect_near $result end_mv    0.0   0.01 abs
    expect_near $result settle_us 210.0 0.01 abs
    expect_near $result iin_ua    20.0  5e-4 abs
}

case enable_no_vout enable.spice enable_no_vout.spice {vdd 1.8 iload 0 en_start 0 en_low_us 0} {
    foreach key $enable_figures { expect_absent $result $key }
    expect_message $result "Too many parameters for subcircuit"
}

# thresholds in order and swapped
foreach stand_in {en_input_schmitt en_input_swapped} {
    case $stand_in en_input.spice $stand_in.spice {vdd 1.8} {
        expect_clean $result
        set rise [dict get $p en_rise]
        set fall [dict get $p en_fall]
        expect_near $result rise_v        $rise                        1e-3 abs
        expect_near $result fall_v        $fall                        1e-3 abs
        expect_near $result hysteresis_mv [expr {1000 * ($rise - $fall)}] 2.0 abs
    }
}

case en_input_stuck en_input.spice en_input_stuck.spice {vdd 1.8} {
    foreach key {rise_v fall_v hysteresis_mv} { expect_absent $result $key }
    expect_message $result "meas tran t_rise when*rise=1 failed"
    expect_message $result "meas tran t_fall when*fall=1 failed"
}

# ---------------------------------------------------------------- runner
file mkdir $scratch
set passed 0
set failed 0
foreach entry $cases {
    lassign $entry name deck file_name params script
    set problems {}
    set notes {}
    set file [file join $stand_ins $file_name]
    if {[catch {
        set p [stand_in_params $file]
        set result [simulate $name $deck $file_name $params]
        eval $script
    } message]} {
        lappend problems "test error: $message"
    }
    if {[llength $problems]} {
        incr failed
        puts [format "FAIL  %-24s %s" $name [join $problems "; "]]
    } else {
        incr passed
        puts [format "pass  %-24s %s" $name [join $notes ", "]]
    }
}
if {$failed} {
    puts "run folders kept in $scratch"
} else {
    file delete -force $scratch
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
