#!/usr/bin/env tclsh
# ============================================================================
# model.tcl    tests of the model's fitting, parameter files and margins
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_lib.tcl]

set tmp_base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch  [file join $tmp_base husreg-model-tests-[pid]]
file mkdir $scratch

set passed 0
set failed 0
proc check {name script} {
    global passed failed
    if {[catch {uplevel #0 $script} message]} {
        incr failed
        puts [format "FAIL  %-28s %s" $name $message]
    } else {
        incr passed
        puts [format "pass  %-28s" $name]
    }
}

proc near {value expected tolerance what} {
    if {abs($value - $expected) > $tolerance * max(abs($expected), 1e-30)} {
        error "$what is $value, expected $expected"
    }
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} { error "no error" }
    if {![string match -nocase *$pattern* $message]} { error "wrong message: $message" }
}

proc write_file {name text} {
    global scratch
    set file [file join $scratch $name]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

# ---------------------------------------------------------------- fitting
# exponential decay with known amplitude and time constant
proc decay_residuals {points p} {
    lassign $p amplitude tau
    set r {}
    foreach point $points {
        lassign $point t y
        lappend r [expr {$amplitude * exp(-$t / $tau) - $y}]
    }
    return $r
}

check fit_known_decay {
    set points {}
    for {set k 0} {$k < 40} {incr k} {
        set t [expr {$k * 0.1}]
        lappend points [list $t [expr {2.5 * exp(-$t / 0.7)}]]
    }
    lassign [model::fit [list decay_residuals $points] {1.0 1.5}] p rms
    near [lindex $p 0] 2.5 1e-4 amplitude
    near [lindex $p 1] 0.7 1e-4 "time constant"
}

# the pass device's own form, sampled as a DC sweep would be
check fit_known_pass {
    set truth {0.006 0.85 1.6 0.4 0.1 0.4 1.4}
    set ut 0.025865
    set points {}
    foreach vsd {0.05 0.1 0.2 0.3 0.4 0.5 0.6} {
        for {set vsg 0.4} {$vsg <= 1.8} {set vsg [expr {$vsg + 0.02}]} {
            set current [model::pass_current $truth $ut $vsg $vsd]
            if {$current > 1e-6 && $current < 0.03} { lappend points [list $vsg $vsd $current] }
        }
    }
    lassign [model::fit_pass $points $ut] p rms
    if {$rms > 1e-3} { error "rms residual $rms" }
    foreach name {is vt n lambda sigma vsat power} fitted $p expected $truth {
        near $fitted $expected 0.02 $name
    }
}

check pass_current_sense {
    set p {0.006 0.85 1.6 0.4 0.1 0.4 1.4}
    set low  [model::pass_current $p 0.025865 0.9 0.4]
    set high [model::pass_current $p 0.025865 1.0 0.4]
    if {!($high > $low && $low > 0)} { error "current does not rise with VSG: $low $high" }
    if {[model::pass_current $p 0.025865 1.0 0.0] != 0} { error "current at VSD = 0" }
}

# 23.49 mA from the forward form at VSG 1.0 V, VSD 0.4 V
check pass_current_known {
    set p {0.006 0.85 1.6 0.4 0.1 0.4 1.4}
    near [model::pass_current $p 0.025865 1.0 0.4] 2.3486981e-2 1e-6 current
}

# VIN and VOUT exchanged: the same current the other way
check pass_current_reverse {
    set p {0.006 0.85 1.6 0.4 0.1 0.4 1.4}
    foreach {vsg vsd} {1.0 0.3 0.6 0.8 1.5 0.1} {
        set forward [model::pass_current $p 0.025865 $vsg $vsd]
        set reverse [model::pass_current $p 0.025865 [expr {$vsg - $vsd}] [expr {-$vsd}]]
        near $reverse [expr {-$forward}] 1e-6 "current at VSG $vsg, VSD -$vsd"
    }
}

# Newton on VOUT alone, the gate at VSS and 700 ohm to VSS, from VOUT = 0,
# with the slow_hot fit (sigma zero, lambda 0.55 /V)
check pass_newton_settles {
    set p {0.0034 0.771 1.873 0.55 0 0.3815 1.8875}
    set ut 0.030863
    set vout 0.0
    set settled 0
    for {set k 0} {$k < 20} {incr k} {
        set f [expr {[model::pass_current $p $ut 1.8 [expr {1.8 - $vout}]] - $vout / 700}]
        set g [expr {[model::pass_current $p $ut 1.8 [expr {1.8 - $vout - 1e-6}]] - ($vout + 1e-6) / 700}]
        set next [expr {$vout - $f * 1e-6 / ($g - $f)}]
        if {abs($next - $vout) < 1e-9} { set settled 1; break }
        set vout $next
    }
    if {!$settled} { error "no convergence, VOUT at $vout" }
    set balance [expr {[model::pass_current $p $ut 1.8 [expr {1.8 - $vout}]] - $vout / 700}]
    if {abs($balance) > 1e-9} { error "current left over: $balance" }
    if {$vout > 1.8 || $vout < 1.79} { error "VOUT at $vout" }
}

check pass_parameters_garbled {
    fails {model::pass_current {0.006 0.85} 0.025865 1.0 0.3} "expected 7"
    fails {model::pass_current {0.006 0.85 1.6 0.4 0.1 0.4 x} 0.025865 1.0 0.3} "floating-point"
}

check solve_known {
    set x [model::solve {{2.0 1.0} {1.0 3.0}} {3.0 5.0}]
    near [lindex $x 0] 0.8 1e-12 x0
    near [lindex $x 1] 1.4 1e-12 x1
}

check solve_singular {
    fails { model::solve {{1.0 2.0} {2.0 4.0}} {1.0 2.0} } singular
}

# ---------------------------------------------------------------- data
check crossing_both_senses {
    near [model::crossing {0 1 2 3} {0 2 4 6} 3.0] 1.5 1e-12 rising
    near [model::crossing {0 1 2 3} {6 4 2 0} 3.0] 1.5 1e-12 falling
    fails { model::crossing {0 1 2} {0 1 2} 5.0 } "no crossing"
}

check slope_known {
    near [model::slope_at {0 1 2 3 4} {1 3 5 7 9} 2.2] 2.0 1e-12 slope
    near [model::slope_at {0 1 2 3 4} {9 7 5 3 1} 2.2] -2.0 1e-12 "negative slope"
}

check at_frequency_known {
    set freqs {10.0 100.0 1000.0 10000.0}
    set ys {}
    foreach f $freqs { lappend ys [expr {20 * log10($f)}] }
    near [model::at_frequency $freqs $ys 300.0] [expr {20 * log10(300.0)}] 1e-12 "300 Hz"
    near [model::at_frequency $freqs $ys 3000.0] [expr {20 * log10(3000.0)}] 1e-12 "3 kHz"
    near [model::at_frequency $freqs {0.0 10.0 4.0 -6.0} [expr {sqrt(1000.0)}]] 5.0 1e-12 "midway in log f"
    near [model::at_frequency $freqs {0.0 10.0 4.0 -6.0} 1000.0] 4.0 1e-12 "on a point"
    near [model::at_frequency $freqs {0.0 10.0 4.0 -6.0} 10.0] 0.0 1e-12 "first point"
    near [model::at_frequency $freqs {0.0 10.0 4.0 -6.0} 10000.0] -6.0 1e-12 "last point"
}

check at_frequency_bad_input {
    fails { model::at_frequency {10.0 100.0} {1.0 2.0} 5.0 } outside
    fails { model::at_frequency {10.0 100.0} {1.0 2.0} 200.0 } outside
    fails { model::at_frequency {10.0 100.0 1000.0} {1.0 2.0} 50.0 } unequal
    fails { model::at_frequency {10.0 1000.0 100.0} {1.0 2.0 3.0} 50.0 } "does not rise"
    fails { model::at_frequency {0.0 100.0} {1.0 2.0} 50.0 } "starts at"
    fails { model::at_frequency {10.0 100.0} {1.0 nan} 50.0 } "not a number"
    fails { model::at_frequency {10.0} {1.0} 10.0 } "too short"
}

check read_data_columns {
    set file [write_file good.dat " 1.0e+00  2.0e-03  1.0e+00  5.0e+00\n 2.0e+00  4.0e-03  2.0e+00  6.0e+00\n"]
    set rows [model::read_data $file]
    if {$rows ne {{1.0e+00 2.0e-03 5.0e+00} {2.0e+00 4.0e-03 6.0e+00}}} { error "rows $rows" }
}

check read_data_garbled {
    fails { model::read_data [write_file bad.dat " 1.0e+00  2.0e-03\n 2.0e+00  nan(x)\n"] } garbled
}

check read_data_not_finite {
    fails { model::read_data [write_file nan.dat " 1.0e+00  nan\n 2.0e+00  4.0e-03\n"] } garbled
    fails { model::read_data [write_file inf.dat " 1.0e+00  2.0e-03\n 2.0e+00  -inf\n"] } garbled
}

check read_data_missing {
    fails { model::read_data [file join $scratch none.dat] } "no data file"
    fails { model::read_data [write_file empty.dat ""] } empty
}

# ---------------------------------------------------------------- parameter files
proc full_params {} {
    set params {}
    set k 0
    foreach name $model::names { dict set params $name [expr {1.5e-6 * [incr k]}] }
    return $params
}

check params_round_trip {
    set file [file join $scratch round.params]
    model::write_params $file [full_params]
    set read [model::read_params $file $model::names]
    foreach name $model::names {
        near [dict get $read $name] [dict get [full_params] $name] 1e-7 $name
    }
}

check params_missing_entry {
    set params [full_params]
    dict unset params c_m
    set file [file join $scratch missing.params]
    model::write_params $file $params
    fails { model::read_params $file $model::names } "lacks c_m"
}

check params_garbled_entry {
    set file [file join $scratch garbled.params]
    model::write_params $file [full_params]
    set handle [open $file a]
    puts $handle "ea_gm20  0.17m"
    close $handle
    fails { model::read_params $file $model::names } garbled
}

check params_not_finite {
    set file [file join $scratch infinite.params]
    model::write_params $file [dict merge [full_params] {c_m Inf}]
    fails { model::read_params $file $model::names } garbled
}

check params_unknown_or_twice {
    set file [file join $scratch twice.params]
    model::write_params $file [full_params]
    set handle [open $file a]
    puts $handle "c_m 8e-12"
    close $handle
    fails { model::read_params $file $model::names } twice
    set file [file join $scratch unknown.params]
    model::write_params $file [dict merge [full_params] {c_miller 8e-12}]
    fails { model::read_params $file $model::names } unknown
}

check params_no_file {
    fails { model::read_params [file join $scratch none.params] $model::names } "no parameter file"
}

# ---------------------------------------------------------------- loop margin
# T = A / ((1 + s/p1)(1 + s/p2)) has a margin that follows in closed form
proc two_pole {gain p1 p2 {sign 1}} {
    set freqs {}; set reals {}; set imags {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {10 * pow(10, $k / 50.0)}]
        set a [expr {$f / $p1}]
        set b [expr {$f / $p2}]
        # 1 / ((1 + j a)(1 + j b)) = (1 - ab - j(a + b)) / |.|^2
        set den [expr {(1 - $a*$b)**2 + ($a + $b)**2}]
        lappend freqs $f
        lappend reals [expr {$sign * $gain * (1 - $a*$b) / $den}]
        lappend imags [expr {-$sign * $gain * ($a + $b) / $den}]
    }
    list $freqs $reals $imags
}

proc two_pole_margin {gain p1 p2} {
    # |T| = 1 solved for f on the log grid's scale, then the phase there
    set lo [expr {log($p1)}]
    set hi [expr {log(1e12)}]
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        set f [expr {exp($mid)}]
        set m [expr {$gain / sqrt((1 + ($f/$p1)**2) * (1 + ($f/$p2)**2))}]
        if {$m > 1} { set lo $mid } else { set hi $mid }
    }
    set f [expr {exp($lo)}]
    list [expr {180 - (atan($f/$p1) + atan($f/$p2)) * 180 / acos(-1)}] $f
}

check margin_two_pole {
    foreach {gain p1 p2} {1000 1e3 1e6 300 1e2 5e5} {
        lassign [model::margin {*}[two_pole $gain $p1 $p2]] margin crossover
        lassign [two_pole_margin $gain $p1 $p2] expected_margin expected_crossover
        near $margin $expected_margin 0.01 "margin at A=$gain"
        near $crossover $expected_crossover 0.01 "crossover at A=$gain"
    }
}

check margin_positive_feedback {
    lassign [model::margin {*}[two_pole 1000 1e3 1e6 -1]] margin
    if {$margin >= 0} { error "positive feedback gave $margin deg" }
}

check margin_bad_input {
    fails { model::margin {*}[two_pole 0.5 1e3 1e6] } "below 1"
    fails { model::margin {10 100} {5 4} {0} } "unequal"
}

check return_ratio_known {
    # Z(k) = Z0 / (1 + k T) at k = 1 and 1/2 gives T back
    set z0 {50.0 -20.0}
    set t  {40.0 -30.0}
    foreach k {1.0 0.5} {
        set den_r [expr {1 + $k * [lindex $t 0]}]
        set den_i [expr {$k * [lindex $t 1]}]
        set m [expr {$den_r**2 + $den_i**2}]
        set zr [expr {([lindex $z0 0]*$den_r + [lindex $z0 1]*$den_i) / $m}]
        set zi [expr {([lindex $z0 1]*$den_r - [lindex $z0 0]*$den_i) / $m}]
        lappend z$k $zr $zi
    }
    lassign [model::return_ratio {1e3} [lindex ${z1.0} 0] [lindex ${z1.0} 1] [lindex ${z0.5} 0] [lindex ${z0.5} 1]] f re im
    near [lindex $re 0] 40.0 1e-9 "real part"
    near [lindex $im 0] -30.0 1e-9 "imaginary part"
    fails { model::return_ratio {1e3 2e3} {1 1} {0 0} {1} {0} } unequal
}

check worst_margin_both_orders {
    near [model::worst_margin {{62.0 3e5} {48.0 1e6}}] 48.0 1e-12 "second smaller"
    near [model::worst_margin {{48.0 1e6} {62.0 3e5}}] 48.0 1e-12 "first smaller"
    fails { model::worst_margin {} } "no margins"
}

# ---------------------------------------------------------------- admittances
proc pole_form {p f} {
    lassign $p g fp c
    set x [expr {$f / $fp}]
    list [expr {$g / (1 + $x*$x)}] [expr {-$g * $x / (1 + $x*$x) + 2 * acos(-1) * $f * $c}]
}

check admittance_fit_known {
    set rows {}
    foreach f {1 3 10 30 100 300 1000 3000 10000 30000} {
        lassign [pole_form {-2e-11 400.0 15e-15} $f] re im
        lappend rows [list $f $re [expr {$im / (2 * acos(-1) * $f)}]]
    }
    set points [model::admittance_points $rows 3e3]
    if {[llength $points] != 8} { error "[llength $points] points below 3 kHz" }
    lassign [model::fit [list model::admittance_residuals pole_form $points] {-1e-11 200.0 5e-15}] p
    near [lindex $p 0] -2e-11 1e-4 conductance
    near [lindex $p 1] 400.0 1e-4 pole
    near [lindex $p 2] 15e-15 1e-4 capacitance
    fails { model::admittance_points $rows 2.0 } "too few"
}

# ---------------------------------------------------------------- transient path
check grid_segments {
    set grid [model::grid 0.0 {1.0 0.25 2.0 0.5}]
    if {[llength $grid] != 7} { error "[llength $grid] points" }
    foreach value $grid expected {0.0 0.25 0.5 0.75 1.0 1.5 2.0} { near $value $expected 1e-12 "grid point" }
    fails { model::grid 0.0 {1.0} } pairs
    fails { model::grid 1.0 {0.5 0.1} } "does not advance"
    fails { model::grid 0.0 {1.0 0.0} } "does not advance"
}

check waveform_known {
    set values [model::waveform {1.0 0.0 2.0 1.0 4.0 -1.0} {0.0 1.0 1.5 2.0 3.0 4.0 5.0}]
    foreach value $values expected {0.0 0.0 0.5 1.0 0.0 -1.0 -1.0} { near $value $expected 1e-12 "waveform" }
}

check waveform_garbled {
    fails { model::waveform {0.0 1.0 1.0} {0.0} } pairs
    fails { model::waveform {0.0 1.0 0.0 2.0} {0.0} } "do not rise"
    fails { model::waveform {0.0 1.0 1.0 nan} {0.0} } "not a number"
}

check resample_known {
    set values [model::resample {0.0 1.0 3.0} {0.0 2.0 -2.0} {0.0 0.5 1.0 2.0 3.0}]
    foreach value $values expected {0.0 1.0 2.0 0.0 -2.0} { near $value $expected 1e-12 "resampled" }
}

check resample_bad_input {
    fails { model::resample {0.0 1.0} {0.0 1.0} {0.5 1.5} } "do not cover"
    fails { model::resample {0.5 1.0} {0.0 1.0} {0.0 1.0} } "do not cover"
    fails { model::resample {0.0 1.0 2.0} {0.0 1.0} {0.5} } unequal
    fails { model::resample {0.0 1.0 1.0 2.0} {0.0 1.0 2.0 3.0} {1.5} } "do not rise"
}

check derivative_known {
    set grid {0.0 0.5 1.0 1.5 2.0}
    set slopes [model::derivative $grid [lmap t $grid {expr {3.0 * $t * $t}}]]
    foreach k {1 2 3} { near [lindex $slopes $k] [expr {6.0 * [lindex $grid $k]}] 1e-12 "slope at $k" }
}

check ekv_known {
    near [model::ekv 0.0] [expr {log(2.0) ** 2}] 1e-12 "at zero"
    near [model::ekv 200.0] 10000.0 1e-12 "strong inversion"
    near [model::ekv -40.0] [expr {exp(-40.0)}] 1e-6 "weak inversion"
    foreach u {-6.0 0.0 5.0} {
        set step 1e-5
        set numeric [expr {([model::ekv [expr {$u + $step}]] - [model::ekv [expr {$u - $step}]]) / (2 * $step)}]
        near [model::ekv_slope $u] $numeric 1e-6 "slope at $u"
    }
}

# fall path of round numbers: 8 pF and 2 pF onto sf, 0.5 uA idle
proc fall_test_params {args} {
    dict merge [dict create fall_ccf 8e-12 fall_ccv 2e-12 fall_idle 0.5e-6 fall_n 1.3 fall_cnf 30e-15 \
                    fall_zone 1.2e-6 fall_vt 0.55 fall_spec 0.7e-6 fall_gain 60 fall_clf 16e-12 \
                    fall_bleed 4e-6 p_ut 0.025865] $args
}

check fall_path_rest {
    set grid [model::grid 0.0 {1e-6 10e-9}]
    lassign [model::fall_path [fall_test_params] $grid [lrepeat [llength $grid] 0.0]] pull sf
    foreach value $sf { if {abs($value) > 1e-12} { error "sf moved to $value" } }
    if {abs([lindex $pull end] - [lindex $pull 0]) > 1e-15 || [lindex $pull 0] > 1e-9} { error "pull [lindex $pull 0] to [lindex $pull end]" }
}

# A step of 0.1 mV on SENSE couples 0.08 mV onto sf, which MCF's
# conductance, idle over n·U_T, takes back with C_sf·n·U_T/idle
check fall_path_sf_decay {
    set params [fall_test_params]
    set tau [expr {10e-12 * 1.3 * 0.025865 / 0.5e-6}]
    set grid [model::grid 0.0 [list 1e-12 1e-12 [expr {3 * $tau}] [expr {$tau / 2000}]]]
    set sense [lrepeat [llength $grid] -1e-4]
    lset sense 0 0.0
    lassign [model::fall_path $params $grid $sense] pull sf
    foreach time [list $tau [expr {2 * $tau}]] {
        set k [lsearch -real -sorted -increasing -bisect $grid $time]
        near [lindex $sf $k] [expr {-0.8e-4 * exp(-[lindex $grid $k] / $tau)}] 0.01 "sf at [lindex $grid $k] s"
    }
}

# With CLF large enough to hold lf and a small mirror node, a steady fall
# of SENSE at 1 V/us keeps 8 uA more in MCF, and the pull settles at the
# gain times what passes the dead zone.
check fall_path_steady_pull {
    set params [fall_test_params fall_clf 1.0 fall_cnf 1e-15]
    set grid [model::grid 0.0 {2e-6 2e-9}]
    set sense [model::waveform {0.0 0.0 2e-6 -2.0} $grid]
    lassign [model::fall_path $params $grid $sense] pull
    near [lindex $pull end] [expr {60 * (0.5e-6 + 8e-6 - 1.2e-6)}] 0.01 "pull"
    set slow [model::waveform {0.0 0.0 2e-6 -0.1} $grid]
    lassign [model::fall_path $params $grid $slow] pull
    if {[lindex $pull end] > 1e-9} { error "a fall inside the dead zone pulls [lindex $pull end] A" }
}

check fall_path_bad_input {
    fails { model::fall_path [fall_test_params] {0.0 1e-9} {0.0} } unequal
    fails { model::fall_path [dict remove [fall_test_params] fall_gain] {0.0 1e-9} {0.0 0.0} } fall_gain
}

# rise path with the sink a copy of the diode, so that it passes what
# MGR's current leaves above the dead zone
proc rise_test_params {args} {
    dict merge [dict create rise_ccr 6e-12 rise_cgr 0.2e-12 rise_rbr 1.6e6 rise_n 1.5 rise_tnx 1e-9 \
                    rise_zone 1.4 rise_vt 0.5 rise_spec 0.05 rise_sspec 0.05 rise_svt 0.5 \
                    rise_sn 1.4 p_ut 0.025865] $args
}

# A steady rise at 5 mV/us lifts gr toward share·rate·tau along
# 1 - exp(-t/tau), and the sink follows exp(gr/(n·U_T)) less the dead zone.
check rise_path_level {
    set params [rise_test_params]
    set tau [expr {1.6e6 * 6.2e-12}]
    set grid [model::grid 0.0 {20e-6 5e-9}]
    set sense [model::waveform {0.0 0.0 20e-6 0.1} $grid]
    set sinks [model::rise_path $params $grid $sense]
    foreach time {10e-6 20e-6} {
        set k [lsearch -real -sorted -increasing -bisect $grid $time]
        set level [expr {6.0 / 6.2 * 5e3 * $tau * (1 - exp(-[lindex $grid $k] / $tau))}]
        near [lindex $sinks $k] [expr {exp($level / (1.5 * 0.025865)) - 1.4}] 0.01 "sink at $time s"
    }
    set still [model::rise_path $params $grid [lrepeat [llength $grid] 0.0]]
    if {[lindex $still end] > 1e-3} { error "the sink at rest passes [lindex $still end]" }
}

check rise_path_bad_input {
    fails { model::rise_path [rise_test_params] {0.0 1e-9 2e-9} {0.0 0.0} } unequal
}

# ---------------------------------------------------------------- path fits
check coupling_fit_known {
    set truth {1.8e-12 6.5e-12 3e5 5.9e-12 1.4e4}
    set rows {}
    foreach f {10 100 1e3 3e3 1e4 3e4 1e5 3e5 1e6 3e6 1e7 1e8} {
        lassign [model::coupling_form $truth $f] re im
        lappend rows [list $f $re [expr {$im / (2 * acos(-1) * $f)}]]
    }
    set points [model::admittance_points $rows 1e8]
    lassign [model::fit [list model::admittance_residuals model::coupling_form $points] {1.5e-12 5e-12 2e5 5e-12 2e4}] p
    foreach value $p expected $truth name {high fall pole_fall rise pole_rise} { near $value $expected 1e-4 $name }
}

check fall_params_known {
    set coupling {fall 6.4e-12 vin 1.6e-12 pole_fall 3e5 total 14e-12}
    set logp [lmap value {1.3 5e-8 0.55 1.35 2.4 100 3e-5 8} {expr {log($value)}}]
    set params [model::fall_params $coupling 0.025865 $logp]
    near [dict get $params fall_ccf] 8e-12 1e-9 CCF
    near [dict get $params fall_ccv] 2e-12 1e-9 CCV
    set idle [expr {2 * acos(-1) * 3e5 * 1.3 * 0.025865 * 10e-12}]
    near [dict get $params fall_idle] $idle 1e-9 idle
    near [dict get $params fall_zone] [expr {2.4 * $idle}] 1e-9 "dead zone"
    near [dict get $params fall_clf] [expr {3e-5 * $idle}] 1e-9 CLF
    near [dict get $params fall_gain] 100 1e-9 gain
    fails { model::fall_params $coupling 0.025865 [lrange $logp 1 end] } "8 fitted"
}

check rise_coupling_known {
    set rise [model::rise_coupling {total 14e-12 rise 5.8e-12 pole_rise 1.4e4} 8e-12]
    near [dict get $rise rise_ccr] 6e-12 1e-9 CCR
    near [dict get $rise rise_cgr] [expr {36e-24 / 5.8e-12 - 6e-12}] 1e-9 "gr's capacitance"
    near [dict get $rise rise_rbr] [expr {1 / (2 * acos(-1) * 1.4e4 * 36e-24 / 5.8e-12)}] 1e-9 RBR
    fails { model::rise_coupling {total 14e-12 rise 6.5e-12 pole_rise 1.4e4} 8e-12 } "1 or above"
    fails { model::rise_params $rise 0.025865 {0 0 0} } "8 fitted"
}

# Block runs stood in for by each path itself: the fit finds the
# parameters again from a start 20 % off (fall) or 10 % off (rise).
check fall_fit_known {
    set coupling {fall 6.4e-12 vin 1.6e-12 pole_fall 3e5 rise 5.8e-12 pole_rise 1.4e4 total 14e-12}
    set truth [lmap value {1.3 5e-8 0.55 1.35 2.4 100 3e-5 8} {expr {log($value)}}]
    set params [model::fall_params $coupling 0.025865 $truth]
    set rise [model::rise_coupling $coupling [dict get $params fall_ccf]]
    set runs {}
    set grid [model::grid 0.0 {2e-7 1e-9 1.2e-6 25e-9}]
    foreach points {{0 0 1e-8 0 4e-8 -0.1 1.5e-7 0} {0 0 1e-8 0 5.1e-7 -0.5}} {
        set sense [model::waveform $points $grid]
        lassign [model::fall_path $params $grid $sense] pull sf
        lappend runs [list $grid $sense $pull [model::sense_current [dict get $params fall_ccf] $rise $grid $sense $sf]]
    }
    set start [lmap value $truth {expr {$value + 0.2}}]
    lassign [model::fit [list model::fall_residuals $coupling 0.025865 $runs] $start 60] fitted rms
    if {$rms > 1e-4} { error "rms residual $rms" }
    foreach value $fitted expected $truth name {n cnf vt spec zone gain clf bleed} {
        near [expr {exp($value)}] [expr {exp($expected)}] 0.02 $name
    }
    fails { model::fall_residuals $coupling 0.025865 [list [lrange [lindex $runs 0] 0 2]] $truth } unequal
}

check rise_fit_known {
    set rise_coupling [model::rise_coupling {total 14e-12 rise 5.8e-12 pole_rise 1.4e4} 8e-12]
    set truth [lmap value {2.5 4e-7 1.3 0.5 0.08 4e-3 0.6 1.4} {expr {log($value)}}]
    set params [model::rise_params $rise_coupling 0.025865 $truth]
    set grid [model::grid 0.9e-6 {4e-6 10e-9 20e-6 200e-9}]
    set runs {}
    foreach points {{0 0 1e-6 0 2e-6 0.03} {0 0 1e-6 0 2e-6 0.05}} {
        set sense [model::waveform $points $grid]
        lappend runs [list $grid $sense [model::rise_path $params $grid $sense]]
    }
    set start [lmap value $truth {expr {$value + 0.1}}]
    lassign [model::fit [list model::rise_residuals $rise_coupling 0.025865 $runs] $start 60] fitted rms
    if {$rms > 1e-4} { error "rms residual $rms" }
    foreach value $fitted expected $truth name {n tnx zone vt spec sspec svt sn} {
        near [expr {exp($value)}] [expr {exp($expected)}] 0.02 $name
    }
    fails { model::rise_residuals $rise_coupling 0.025865 [list [lrange [lindex $runs 0] 0 1]] $truth } unequal
}

check tail_fit_known {
    set points {}
    foreach sink {20e-6 100e-6 300e-6 1e-3 3e-3 10e-3} { lappend points [list $sink [expr {10e-6 * $sink / ($sink + 1e-3)}]] }
    lassign [model::fit [list model::tail_residuals $points] {5e-6 3e-3}] p
    near [lindex $p 0] 10e-6 1e-4 limit
    near [lindex $p 1] 1e-3 1e-4 knee
    fails { model::tail_residuals $points {-1e-6 1e-3} } "out of range"
}

# ---------------------------------------------------------------- wake-up hold
# EN rises through 0.9 V at 1 us; HOLD stays at 1.8 V, then falls linearly
# from 10 us to 30 us, so it passes 0.9 V at 20 us, 1.62 V at 12 us and
# 0.18 V at 28 us.
proc wake_run {} {
    set times {}; set en {}; set hold {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 0.1e-6}]
        lappend times $t
        lappend en [expr {$t < 0.95e-6 ? 0.0 : ($t > 1.05e-6 ? 1.8 : 1.8 * ($t - 0.95e-6) / 0.1e-6)}]
        lappend hold [expr {$t < 10e-6 ? 1.8 : ($t > 30e-6 ? 0.0 : 1.8 * (30e-6 - $t) / 20e-6)}]
    }
    list $times $en $hold
}

check hold_timing_known {
    lassign [wake_run] times en hold
    lassign [model::hold_timing $times $en $hold 1.8] delay taper
    near $delay 19e-6 1e-6 delay
    near $taper 16e-6 1e-6 taper
}

# HOLD low when EN rises, never falling, or EN never rising all fail
check hold_timing_bad_input {
    lassign [wake_run] times en hold
    fails { model::hold_timing $times $en [lmap v $hold {expr {1.8 - $v}}] 1.8 } "not high"
    fails { model::hold_timing $times $en [lrepeat [llength $times] 1.8] 1.8 } "never falls"
    fails { model::hold_timing $times [lrepeat [llength $times] 0.0] $hold 1.8 } "never crosses"
    fails { model::hold_timing $times [lrange $en 1 end] $hold 1.8 } unequal
    fails { model::hold_timing $times [lreplace $en 3 3 nan] $hold 1.8 } "not a number"
}

# 0.3 mA/V² above 0.5 V, given with HOLD falling and rising
check square_law_known {
    set points {}
    foreach gate {0.8 1.0 1.2 1.4} { lappend points [list $gate [expr {0.3e-3 * ($gate - 0.5) ** 2}]] }
    foreach order [list $points [lreverse $points]] {
        lassign [model::square_law $order] scale threshold
        near $scale 0.3e-3 1e-9 scale
        near $threshold 0.5 1e-9 threshold
    }
}

check square_law_bad_input {
    fails { model::square_law {{1.0 1e-4} {1.2 2e-4}} } "too few"
    fails { model::square_law {{1.0 1e-4} {1.2 -2e-4} {1.4 3e-4}} } negative
    fails { model::square_law {{1.0 3e-4} {1.2 2e-4} {1.4 1e-4}} } "does not rise"
    fails { model::square_law {{1.0 1e-4} {1.0 2e-4} {1.0 3e-4}} } "one gate voltage"
    fails { model::square_law {{1.0 1e-4} {1.2 nan} {1.4 3e-4}} } "not a number"
}

# 2 mS/V above 1.4 V, given with HOLD falling and rising
check triode_law_known {
    set points {}
    foreach gate {1.5 1.6 1.7} { lappend points [list $gate [expr {2e-3 * ($gate - 1.4)}]] }
    foreach order [list $points [lreverse $points]] {
        lassign [model::triode_law $order] slope threshold
        near $slope 2e-3 1e-9 slope
        near $threshold 1.4 1e-9 threshold
    }
}

check triode_law_bad_input {
    fails { model::triode_law {{1.5 2e-4} {1.6 4e-4}} } "too few"
    fails { model::triode_law {{1.5 6e-4} {1.6 4e-4} {1.7 2e-4}} } "does not rise"
    fails { model::triode_law {{1.5 2e-4} {1.5 4e-4} {1.5 6e-4}} } "one gate voltage"
    fails { model::triode_law {{1.5 2e-4} {1.6 nan} {1.7 6e-4}} } "not a number"
    fails { model::triode_law {{1.5 2e-4} {1.6} {1.7 6e-4}} } "not a number"
}

# ---------------------------------------------------------------- correction amplifier
# 3 uS about +2 mV, limited at 0.1 uA, swept over +-50 mV, so the ends differ
proc amplifier_sweep {gm offset limit} {
    set inputs {}
    set currents {}
    for {set k -50} {$k <= 50} {incr k} {
        set x [expr {$k * 1e-3}]
        lappend inputs $x
        lappend currents [expr {-$limit * tanh($gm * ($x - $offset) / $limit)}]
    }
    list $inputs $currents
}

check falling_sweep_known {
    lassign [amplifier_sweep 3e-6 2e-3 0.1e-6] inputs currents
    lassign [model::falling_sweep $inputs $currents] zero gm limit
    near $zero 2e-3 1e-6 zero
    near $gm 3e-6 1e-3 gm
    set ends [expr {0.1e-6 * (tanh(3e-6 * 0.052 / 0.1e-6) + tanh(3e-6 * 0.048 / 0.1e-6)) / 2}]
    near $limit $ends 1e-9 limit
}

# a rising current, no zero, unequal lists, a falling input or a garbled
# value all fail
check falling_sweep_bad_input {
    lassign [amplifier_sweep 3e-6 2e-3 0.1e-6] inputs currents
    fails { model::falling_sweep $inputs [lmap i $currents {expr {-$i}}] } "wrong sense"
    fails { model::falling_sweep $inputs [lmap i $currents {expr {$i + 1e-6}}] } "never crosses"
    fails { model::falling_sweep $inputs [lrange $currents 1 end] } unequal
    fails { model::falling_sweep [lreverse $inputs] $currents } "does not rise"
    fails { model::falling_sweep $inputs [lreplace $currents 7 7 nan] } "not a number"
}

# ---------------------------------------------------------------- numbers
check spice_numbers {
    near [model::spice_number 150f] 150e-15 1e-12 femto
    near [model::spice_number 10meg] 1e7 1e-12 mega
    near [model::spice_number 2.5m] 2.5e-3 1e-12 milli
    fails { model::spice_number abc } "not a number"
}

file delete -force $scratch
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
