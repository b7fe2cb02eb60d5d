# ============================================================================
# model_lib.tcl    fitting, parameter files and margins for the model
# ============================================================================

namespace eval model {
    # parameters of model/husreg.va, every one written from a block run
    variable names {
        r_top r_bottom c_fb
        p_is p_vt p_n p_lambda p_sigma p_vsat p_power p_ut c_gs c_gd c_ds
        ea_gm0 ea_gm20 ea_up0 ea_up20 ea_down0 ea_down20 ea_knee
        ea_gout0 ea_gout20 ea_vh0 ea_vh20 ea_gvin vin_q c_m c_g
        sink_max sink_gm sink_th sink_vs run_sink det_max det_vg det_vs det_floor det_tau det_gvin c_det c_det_vin
        ca_gm ca_max ca_offset ca_gout ca_gvin ca_gvin_hi ca_tvin ca_cvin c_ca
        clamp_low clamp_high clamp_gm clamp_max clamp_vs
        i_q r_ibias c_ref c_out c_vin_ref c_vin_fb
    }
}

# ---------------------------------------------------------------- numbers
proc model::spice_number {text} {
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    foreach {prefix scale} {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12} {
        if {$suffix ne "" && [string match $prefix* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    return [expr {double($mantissa)}]
}

# A plain decimal number, so that nan, inf and hex words from a failed run
# are refused
proc model::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} { return 0 }
    expr {abs(double($text)) < 1e300}
}

# ---------------------------------------------------------------- data files
# Columns of an ngspice wrdata file: the sweep, then one value per vector.
proc model::read_data {file} {
    if {![file readable $file]} { error "no data file $file" }
    set handle [open $file]
    set rows {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set row {}
        foreach {x y} $line {
            if {![model::is_number $x] || ![model::is_number $y]} {
                close $handle
                error "garbled line in $file: $line"
            }
            if {![llength $row]} { lappend row $x }
            lappend row $y
        }
        lappend rows $row
    }
    close $handle
    if {![llength $rows]} { error "empty data file $file" }
    return $rows
}

proc model::column {rows index} {
    set values {}
    foreach row $rows { lappend values [lindex $row $index] }
    return $values
}

# x where y first crosses level along the list, by linear interpolation
proc model::crossing {xs ys level} {
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set y0 [expr {[lindex $ys [expr {$k-1}]] - $level}]
        set y1 [expr {[lindex $ys $k] - $level}]
        if {$y0 == 0} { return [lindex $xs [expr {$k-1}]] }
        if {$y0 * $y1 < 0 || $y1 == 0} {
            set x0 [lindex $xs [expr {$k-1}]]
            set x1 [lindex $xs $k]
            return [expr {$x0 + ($x1 - $x0) * $y0 / ($y0 - $y1)}]
        }
    }
    error "no crossing of $level"
}

# slope of y against x at the point nearest x0, over the neighbours either side
proc model::slope_at {xs ys x0} {
    set best 0
    for {set k 0} {$k < [llength $xs]} {incr k} {
        if {abs([lindex $xs $k] - $x0) < abs([lindex $xs $best] - $x0)} { set best $k }
    }
    set lo [expr {max($best - 1, 0)}]
    set hi [expr {min($best + 1, [llength $xs] - 1)}]
    if {$hi == $lo} { error "one point is no slope" }
    expr {([lindex $ys $hi] - [lindex $ys $lo]) / double([lindex $xs $hi] - [lindex $xs $lo])}
}

# y at frequency f of a rising frequency sweep, linear in log f
proc model::at_frequency {freqs ys f} {
    set count [llength $freqs]
    if {$count < 2 || [llength $ys] != $count} { error "sweep lists of unequal or too short length" }
    foreach value [concat $freqs $ys [list $f]] {
        if {![model::is_number $value]} { error "not a number: $value" }
    }
    if {[lindex $freqs 0] <= 0} { error "sweep starts at [lindex $freqs 0] Hz" }
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $freqs $k] <= [lindex $freqs [expr {$k-1}]]} { error "sweep does not rise at [lindex $freqs $k] Hz" }
    }
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} { error "$f Hz lies outside the sweep" }
    set k [lsearch -real -sorted -increasing -bisect $freqs $f]
    if {$k == $count - 1} { return [expr {double([lindex $ys end])}] }
    set f0 [lindex $freqs $k]
    set w  [expr {log($f / $f0) / log([lindex $freqs [expr {$k+1}]] / $f0)}]
    expr {[lindex $ys $k] + $w * ([lindex $ys [expr {$k+1}]] - [lindex $ys $k])}
}

# ---------------------------------------------------------------- least squares
# Gaussian elimination with partial pivoting
proc model::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row $col} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} { set pivot $row }
        }
        if {[lindex $matrix $pivot $col] == 0} { error "singular system" }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row [expr {$col+1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k <= $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
        }
    }
    set result [lrepeat $n 0.0]
    for {set row [expr {$n-1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $n]
        for {set k [expr {$row+1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Levenberg-Marquardt on the residuals that the command prefix returns for a
# parameter list; returns the parameters and the rms residual.
proc model::fit {residuals start {iterations 200}} {
    set p $start
    set n [llength $p]
    set r [{*}$residuals $p]
    set cost 0.0
    foreach value $r { set cost [expr {$cost + $value*$value}] }
    set lambda 1e-3
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set jacobian {}
        for {set j 0} {$j < $n} {incr j} {
            set step [expr {1e-6 * max(abs([lindex $p $j]), 1e-3)}]
            # forward difference, or backward at the edge of the range
            set q $p
            lset q $j [expr {[lindex $p $j] + $step}]
            if {[catch {{*}$residuals $q} moved]} {
                set step [expr {-$step}]
                lset q $j [expr {[lindex $p $j] + $step}]
                set moved [{*}$residuals $q]
            }
            set column {}
            foreach high $moved low $r { lappend column [expr {($high - $low) / $step}] }
            lappend jacobian $column
        }
        set normal {}
        set gradient {}
        for {set a 0} {$a < $n} {incr a} {
            set row {}
            for {set b 0} {$b < $n} {incr b} {
                set sum 0.0
                foreach u [lindex $jacobian $a] v [lindex $jacobian $b] { set sum [expr {$sum + $u*$v}] }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach u [lindex $jacobian $a] v $r { set sum [expr {$sum - $u*$v}] }
            lappend gradient $sum
        }
        set improved 0
        while {$lambda < 1e12} {
            set damped $normal
            for {set a 0} {$a < $n} {incr a} {
                lset damped $a $a [expr {[lindex $normal $a $a] * (1 + $lambda) + 1e-30}]
            }
            set delta [model::solve $damped $gradient]
            set q {}
            foreach value $p d $delta { lappend q [expr {$value + $d}] }
            if {[catch {{*}$residuals $q} trial]} { set lambda [expr {$lambda * 10}]; continue }
            set trial_cost 0.0
            foreach value $trial { set trial_cost [expr {$trial_cost + $value*$value}] }
            if {$trial_cost < $cost} {
                set change [expr {($cost - $trial_cost) / max($cost, 1e-300)}]
                set p $q; set r $trial; set cost $trial_cost
                set lambda [expr {max($lambda / 10, 1e-12)}]
                set improved 1
                break
            }
            set lambda [expr {$lambda * 10}]
        }
        if {!$improved || $change < 1e-12} break
    }
    return [list $p [expr {sqrt($cost / [llength $r])}]]
}

# ---------------------------------------------------------------- admittances
# AC rows of frequency, conductance and capacitance up to fmax, as points of
# frequency, real and imaginary part
proc model::admittance_points {rows fmax} {
    set points {}
    foreach row $rows {
        lassign $row f re c
        if {$f <= $fmax} { lappend points [list $f $re [expr {2 * acos(-1) * $f * $c}]] }
    }
    if {[llength $points] < 3} { error "too few admittance points below $fmax Hz" }
    return $points
}

# residuals of a complex form {p f} -> {re im}, relative to each point's size
proc model::admittance_residuals {form points p} {
    set r {}
    foreach point $points {
        lassign $point f re im
        lassign [{*}$form $p $f] model_re model_im
        set scale [expr {hypot($re, $im)}]
        lappend r [expr {($model_re - $re) / $scale}] [expr {($model_im - $im) / $scale}]
    }
    return $r
}

# ---------------------------------------------------------------- pass device
proc model::softplus {u} {
    if {$u > 40} { return $u }
    expr {log(1 + exp($u))}
}

# The model's I(VSG, VSD), as in husreg.va: an EKV forward term raised to a
# fitted power, saturating in VSD as a tanh, with drain-induced threshold
# lowering and channel-length modulation.
proc model::pass_current {p ut vsg vsd} {
    lassign $p is vt n lambda sigma vsat power
    set vt [expr {$vt - $sigma * $vsd}]
    set forward [model::softplus [expr {($vsg - $vt) / (2*$n*$ut)}]]
    set vdsat [expr {2 * $ut + $vsat * 2 * $n * $ut * $forward}]
    expr {$is * pow($forward, $power) * tanh($vsd / $vdsat) * (1 + $lambda*abs($vsd))}
}

# Relative residuals with a floor, so that the leakage end does not
# dominate. Points in the regulation range (VSD 0.17 V to 0.58 V, above
# 5 mA) count four times, because supply rejection and load steps are
# judged there.
proc model::pass_residuals {points ut floor p} {
    lassign $p is vt n lambda sigma vsat power
    if {$is <= 0 || $n <= 0.5 || $lambda < 0 || $sigma < 0 || $vsat <= 0 || $power < 1 || $power > 3} {
        error "out of range"
    }
    set r {}
    foreach point $points {
        lassign $point vsg vsd current
        set weight [expr {($vsd > 0.17 && $vsd < 0.58 && $current > 5e-3) ? 4.0 : 1.0}]
        lappend r [expr {$weight * ([model::pass_current $p $ut $vsg $vsd] - $current) / (abs($current) + $floor)}]
    }
    return $r
}

# points: {vsg vsd current} triples; returns {is vt n lambda sigma vsat power}
# and the rms residual. A coarse grid over vt, n and vsat, each scaled to
# the largest point, gives the start.
proc model::fit_pass {points ut {floor 20e-6}} {
    set top 0.0
    set top_point {}
    foreach point $points {
        if {[lindex $point 2] > $top} { set top [lindex $point 2]; set top_point $point }
    }
    if {$top <= 0} { error "no conduction in the pass sweep" }
    lassign $top_point vsg vsd
    set best {}
    set best_cost Inf
    for {set vt 0.2} {$vt < 1.0} {set vt [expr {$vt + 0.05}]} {
        foreach n {1.1 1.4 1.8} {
            foreach vsat {0.3 0.6 1.0} {
                set start [list 1.0 $vt $n 0.1 0.05 $vsat 2.0]
                lset start 0 [expr {$top / [model::pass_current $start $ut $vsg $vsd]}]
                set cost 0.0
                foreach value [model::pass_residuals $points $ut $floor $start] { set cost [expr {$cost + $value*$value}] }
                if {$cost < $best_cost} { set best_cost $cost; set best $start }
            }
        }
    }
    model::fit [list model::pass_residuals $points $ut $floor] $best
}

# ---------------------------------------------------------------- parameter files
# One "name value" a line; # starts a comment.
proc model::write_params {file params} {
    set handle [open $file w]
    puts $handle "# husreg model parameters, written by benches/model.tcl"
    dict for {name value} $params { puts $handle [format "%-12s %.8g" $name $value] }
    close $handle
}

proc model::read_params {file names} {
    if {![file readable $file]} { error "no parameter file $file" }
    set handle [open $file]
    set params {}
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[llength $line] != 2 || ![model::is_number [lindex $line 1]]
            || ![regexp {^[a-z_][a-z0-9_]*$} [lindex $line 0]]} {
            close $handle
            error "garbled line $number of $file: $line"
        }
        lassign $line name value
        if {[dict exists $params $name]} { close $handle; error "$name given twice in $file" }
        if {$name ni $names} { close $handle; error "unknown parameter $name in $file" }
        dict set params $name $value
    }
    close $handle
    foreach name $names {
        if {![dict exists $params $name]} { error "$file lacks $name" }
    }
    return $params
}

# ---------------------------------------------------------------- loop margin
# Phase margin and crossover of a return ratio given as frequency, real and
# imaginary lists, at the first fall of |T| through 1. The phase is unwrapped
# from the lowest frequency, so a loop that starts inverted (positive
# feedback) comes out negative.
proc model::margin {freqs reals imags} {
    set count [llength $freqs]
    if {$count < 2 || [llength $reals] != $count || [llength $imags] != $count} {
        error "return ratio lists of unequal or too short length"
    }
    set magnitudes {}
    set phases {}
    foreach re $reals im $imags {
        lappend magnitudes [expr {hypot($re, $im)}]
        lappend phases [expr {atan2($im, $re) * 180 / acos(-1)}]
    }
    if {[lindex $magnitudes 0] <= 1} { error "return ratio below 1 at the lowest frequency" }
    set unwrapped [list [lindex $phases 0]]
    for {set k 1} {$k < $count} {incr k} {
        set step [expr {[lindex $phases $k] - [lindex $phases [expr {$k-1}]]}]
        set step [expr {$step - 360 * round($step / 360)}]
        lappend unwrapped [expr {[lindex $unwrapped end] + $step}]
    }
    for {set k 1} {$k < $count} {incr k} {
        set m0 [lindex $magnitudes [expr {$k-1}]]
        set m1 [lindex $magnitudes $k]
        if {$m0 >= 1 && $m1 < 1} {
            set w [expr {log($m0) / (log($m0) - log($m1))}]
            set f0 [lindex $freqs [expr {$k-1}]]
            set crossover [expr {$f0 * exp($w * log([lindex $freqs $k] / $f0))}]
            set p0 [lindex $unwrapped [expr {$k-1}]]
            set margin [expr {180 + $p0 + $w * ([lindex $unwrapped $k] - $p0)}]
            if {$margin > 180} { set margin [expr {$margin - 360}] }
            return [list $margin $crossover]
        }
    }
    error "|T| never falls through 1"
}

# Return ratio from the output impedance at full gm (zf) and half gm (zh):
# with 1/Z = A + k B, T = B / A at k = 1. Returns frequency, real and
# imaginary lists.
proc model::return_ratio {freqs zf_re zf_im zh_re zh_im} {
    set reals {}
    set imags {}
    foreach f $freqs ar $zf_re ai $zf_im br $zh_re bi $zh_im {
        if {$ar eq "" || $br eq ""} { error "impedance lists of unequal length" }
        set ma [expr {$ar*$ar + $ai*$ai}]
        set mb [expr {$br*$br + $bi*$bi}]
        if {$ma == 0 || $mb == 0} { error "zero impedance at $f Hz" }
        set y1r [expr {$ar / $ma}]; set y1i [expr {-$ai / $ma}]
        set y2r [expr {$br / $mb}]; set y2i [expr {-$bi / $mb}]
        set nr [expr {2 * ($y1r - $y2r)}]; set ni [expr {2 * ($y1i - $y2i)}]
        set dr [expr {2 * $y2r - $y1r}];   set di [expr {2 * $y2i - $y1i}]
        set dm [expr {$dr*$dr + $di*$di}]
        lappend reals [expr {($nr*$dr + $ni*$di) / $dm}]
        lappend imags [expr {($ni*$dr - $nr*$di) / $dm}]
    }
    return [list $freqs $reals $imags]
}

# the smallest margin of {margin crossover} pairs
proc model::worst_margin {results} {
    if {![llength $results]} { error "no margins" }
    set worst {}
    foreach result $results {
        set margin [lindex $result 0]
        if {$worst eq "" || $margin < $worst} { set worst $margin }
    }
    return $worst
}
