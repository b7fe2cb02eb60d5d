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
