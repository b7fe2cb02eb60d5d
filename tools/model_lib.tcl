# ============================================================================
# model_lib.tcl    fitting, parameter files and margins for the model
# ============================================================================

namespace eval model {
    # slope factor of the path's mirror diodes, as fixed in husreg.va
    variable diode_n 1.4

    # parameters of model/husreg.va, every one written from a block run
    variable names {
        r_top r_bottom c_fb
        p_is p_vt p_n p_lambda p_sigma p_vsat p_power p_ut c_gs c_gd c_ds
        ea_gm0 ea_gm20 ea_up0 ea_up20 ea_down0 ea_down20 ea_knee
        ea_gout0 ea_gout20 ea_vh0 ea_vh20 ea_gvin vin_q c_m c_g
        fall_ccf fall_ccv fall_idle fall_n fall_cnf fall_zone fall_vt fall_spec fall_gain fall_clf fall_bleed
        rise_ccr rise_cgr rise_rbr rise_n rise_tnx rise_zone rise_vt rise_spec rise_sspec rise_svt rise_sn
        run_sink tail_max tail_knee
        det_max det_vg det_vs det_floor det_tau det_gvin c_det c_det_vin
        ca_gm ca_max ca_offset ca_gout ca_gvin ca_gvin_hi ca_tvin ca_cvin c_ca
        ca_gm_held ca_max_held ca_offset_held
        clamp_low clamp_high clamp_gm clamp_max clamp_vs
        i_q r_ibias c_ref c_out c_vin_ref c_vin_fb
        p_ioff en_ratio r_discharge r_gate_off r_vrefv_hold r_ibias_off i_off
        hold_delay hold_taper hold_sink hold_vt hold_vt_vrefv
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
# lowering and channel-length modulation. With VSD negative, VOUT is the
# source.
proc model::pass_current {p ut vsg vsd} {
    if {[llength $p] != 7} { error "pass parameters: expected 7, got [llength $p]" }
    lassign $p is vt n lambda sigma vsat power
    set reverse [expr {5e-3 * [model::softplus [expr {-$vsd / 5e-3}]]}]
    set vt [expr {$vt - $sigma * ($vsd + 2 * $reverse)}]
    set forward [model::softplus [expr {($vsg + $reverse - $vt) / (2*$n*$ut)}]]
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

# ---------------------------------------------------------------- transient path
# Time grid from start through segments of {end step}, each end included
proc model::grid {start segments} {
    if {[llength $segments] < 2 || [llength $segments] % 2} { error "grid segments must be end and step pairs" }
    set times [list [expr {double($start)}]]
    foreach {end step} $segments {
        if {$step <= 0 || $end <= [lindex $times end]} { error "grid segment to $end by $step does not advance" }
        set count [expr {max(1, round(($end - [lindex $times end]) / $step))}]
        set from [lindex $times end]
        for {set k 1} {$k <= $count} {incr k} {
            lappend times [expr {$from + ($end - $from) * $k / double($count)}]
        }
    }
    return $times
}

# A piecewise-linear waveform {t v t v ...} at the grid times. The value
# holds beyond either end, as a SPICE PWL source does.
proc model::waveform {points grid} {
    if {[llength $points] < 4 || [llength $points] % 2} { error "a waveform needs at least two time and value pairs" }
    set times {}
    set values {}
    foreach {t v} $points {
        if {![model::is_number $t] || ![model::is_number $v]} { error "not a number in the waveform: $t $v" }
        if {[llength $times] && $t <= [lindex $times end]} { error "waveform times do not rise at $t" }
        lappend times $t
        lappend values $v
    }
    set result {}
    set k 0
    set last [expr {[llength $times] - 1}]
    foreach t $grid {
        if {$t <= [lindex $times 0]} { lappend result [lindex $values 0]; continue }
        if {$t >= [lindex $times end]} { lappend result [lindex $values end]; continue }
        while {$k < $last && [lindex $times [expr {$k+1}]] < $t} { incr k }
        set t0 [lindex $times $k]
        set t1 [lindex $times [expr {$k+1}]]
        set v0 [lindex $values $k]
        lappend result [expr {$v0 + ([lindex $values [expr {$k+1}]] - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Samples of a simulated waveform at the grid times, linear between them.
# The samples must rise in time and cover the grid.
proc model::resample {times values grid} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} { error "sample lists of unequal or too short length" }
    if {[lindex $grid 0] < [lindex $times 0] || [lindex $grid end] > [lindex $times end]} {
        error "the samples from [lindex $times 0] s to [lindex $times end] s do not cover the grid"
    }
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
        if {$t1 <= $t0} { error "sample times do not rise at $t1" }
    }
    set result {}
    set k 0
    set last [expr {[llength $times] - 1}]
    foreach t $grid {
        while {$k < $last - 1 && [lindex $times [expr {$k+1}]] < $t} { incr k }
        set t0 [lindex $times $k]
        set t1 [lindex $times [expr {$k+1}]]
        set v0 [lindex $values $k]
        lappend result [expr {$v0 + ([lindex $values [expr {$k+1}]] - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# d/dt of values on the grid, central inside and one-sided at the ends
proc model::derivative {grid values} {
    set count [llength $grid]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set lo [expr {max($k - 1, 0)}]
        set hi [expr {min($k + 1, $count - 1)}]
        lappend result [expr {([lindex $values $hi] - [lindex $values $lo]) / ([lindex $grid $hi] - [lindex $grid $lo])}]
    }
    return $result
}

# ln(1 + exp(u/2)) squared and its derivative in u, as ekv() in husreg.va
proc model::ekv {u} {
    set s [model::softplus [expr {$u / 2}]]
    expr {$s * $s}
}

proc model::ekv_slope {u} {
    set s [model::softplus [expr {$u / 2}]]
    expr {$u > 80 ? $s : $s / (1 + exp(-$u / 2))}
}

# Root of a rising function between lo and hi, by bisection
proc model::rising_root {function lo hi} {
    if {[{*}$function $lo] > 0 || [{*}$function $hi] < 0} { error "no root between $lo and $hi" }
    for {set k 0} {$k < 80} {incr k} {
        set mid [expr {($lo + $hi) / 2}]
        if {[{*}$function $mid] > 0} { set hi $mid } else { set lo $mid }
    }
    expr {($lo + $hi) / 2}
}

# Net current out of a mirror node at voltage v, the dead-zone sink and the
# diode against the mirrored input
proc model::mirror_load {zone spec vt slope input v} {
    expr {$zone * tanh($v / 0.1) + $spec * [model::ekv [expr {($v - $vt) / $slope}]] - $input}
}

# One backward-Euler step of a mirror node: capacitance (or, in units of
# the input, time per volt) c, from v over h with the input current
proc model::mirror_step {c zone spec vt slope input v h} {
    set y $v
    for {set k 0} {$k < 60} {incr k} {
        set u [expr {($y - $vt) / $slope}]
        set th [expr {tanh($y / 0.1)}]
        set f [expr {$c * ($y - $v) / $h - $input + $zone * $th + $spec * [model::ekv $u]}]
        set df [expr {$c / $h + $zone * (1 - $th * $th) / 0.1 + $spec * [model::ekv_slope $u] / $slope}]
        set dy [expr {max(min(-$f / $df, 0.05), -0.05)}]
        set y [expr {$y + $dy}]
        if {abs($dy) < 1e-9} break
    }
    return $y
}

# The fall path of husreg.va with VIN held, by backward Euler on the grid.
# params holds the fall_* parameters and p_ut, sense the SENSE deviation at
# the grid times. Returns the pull from the gate and V(sf) at each time;
# the gate is taken far above MNYF's saturation voltage.
proc model::fall_path {params grid sense} {
    if {[llength $grid] != [llength $sense] || [llength $grid] < 2} { error "grid and waveform of unequal or too short length" }
    foreach name {fall_ccf fall_ccv fall_idle fall_n fall_cnf fall_zone fall_vt fall_spec fall_gain fall_clf fall_bleed p_ut} {
        set $name [dict get $params $name]
    }
    set total [expr {$fall_ccf + $fall_ccv}]
    set share [expr {$fall_ccf / $total}]
    set rate  [expr {$fall_idle / $total}]
    set nut   [expr {$fall_n * $p_ut}]
    set dut   [expr {$model::diode_n * $p_ut}]

    # rest: sf at its idle, nf where the sink and the diode take the idle
    # current, lf where the copy's leakage meets the bleed
    set v 0.0
    set x [model::rising_root [list model::mirror_load $fall_zone $fall_spec $fall_vt $dut $fall_idle] -1.0 3.0]
    set u0 [expr {($x - $fall_vt) / $dut}]
    set l [model::rising_root [list apply {{gain spec bleed ut u0 l} {
        expr {$bleed * tanh($l / (4 * $ut)) - $gain * $spec * [model::ekv [expr {$u0 - $l / $ut}]]}
    }} $fall_gain $fall_spec $fall_bleed $p_ut $u0] -0.5 2.0]

    set pulls [list [expr {$fall_gain * $fall_spec * [model::ekv [expr {$u0 - $l / $p_ut}]]}]]
    set sfs {0.0}
    set t_last [lindex $grid 0]
    set s_last [lindex $sense 0]
    foreach t [lrange $grid 1 end] s [lrange $sense 1 end] {
        set h [expr {$t - $t_last}]
        set ds [expr {$s - $s_last}]
        set t_last $t
        set s_last $s

        # sf
        set y $v
        for {set k 0} {$k < 60} {incr k} {
            set arg [expr {-$y / $nut}]
            set e [expr {exp(min($arg, 40))}]
            set f [expr {$y - $v - $share * $ds - $h * $rate * ($e - 1)}]
            set df [expr {$arg < 40 ? 1 + $h * $rate * $e / $nut : 1.0}]
            set dy [expr {max(min(-$f / $df, 0.05), -0.05)}]
            set y [expr {$y + $dy}]
            if {abs($dy) < 1e-9} break
        }
        set v $y
        set i_fall [expr {$fall_idle * exp(min(-$v / $nut, 40))}]

        # nf, then lf under the pull
        set x [model::mirror_step $fall_cnf $fall_zone $fall_spec $fall_vt $dut $i_fall $x $h]
        set u0 [expr {($x - $fall_vt) / $dut}]
        set y $l
        for {set k 0} {$k < 60} {incr k} {
            set u [expr {$u0 - $y / $p_ut}]
            set th [expr {tanh($y / (4 * $p_ut))}]
            set f [expr {$fall_clf * ($y - $l) / $h - $fall_gain * $fall_spec * [model::ekv $u] + $fall_bleed * $th}]
            set df [expr {$fall_clf / $h + $fall_gain * $fall_spec * [model::ekv_slope $u] / $p_ut
                          + $fall_bleed * (1 - $th * $th) / (4 * $p_ut)}]
            set dy [expr {max(min(-$f / $df, 0.02), -0.02)}]
            set y [expr {$y + $dy}]
            if {abs($dy) < 1e-9} break
        }
        set l $y
        lappend pulls [expr {$fall_gain * $fall_spec * [model::ekv [expr {$u0 - $l / $p_ut}]]}]
        lappend sfs $v
    }
    return [list $pulls $sfs]
}

# The rise path of husreg.va by backward Euler on the grid: gr, MGR's
# current over its idle, nx and the sink from VOUT at each time.
proc model::rise_path {params grid sense} {
    if {[llength $grid] != [llength $sense] || [llength $grid] < 2} { error "grid and waveform of unequal or too short length" }
    foreach name {rise_ccr rise_cgr rise_rbr rise_n rise_tnx rise_zone rise_vt rise_spec rise_sspec rise_svt rise_sn p_ut} {
        set $name [dict get $params $name]
    }
    set total [expr {$rise_ccr + $rise_cgr}]
    set share [expr {$rise_ccr / $total}]
    set tau   [expr {$rise_rbr * $total}]
    set nut   [expr {$rise_n * $p_ut}]
    set dut   [expr {$model::diode_n * $p_ut}]
    set sut   [expr {$rise_sn * $p_ut}]

    set g 0.0
    set x [model::rising_root [list model::mirror_load $rise_zone $rise_spec $rise_vt $dut 1.0] -1.0 3.0]
    set sinks [list [expr {$rise_sspec * [model::ekv [expr {($x - $rise_svt) / $sut}]]}]]
    set t_last [lindex $grid 0]
    set s_last [lindex $sense 0]
    foreach t [lrange $grid 1 end] s [lrange $sense 1 end] {
        set h [expr {$t - $t_last}]
        set g [expr {($g + $share * ($s - $s_last)) / (1 + $h / $tau)}]
        set t_last $t
        set s_last $s
        set ratio [expr {exp(min($g / $nut, 40))}]
        set x [model::mirror_step $rise_tnx $rise_zone $rise_spec $rise_vt $dut $ratio $x $h]
        lappend sinks [expr {$rise_sspec * [model::ekv [expr {($x - $rise_svt) / $sut}]]}]
    }
    return $sinks
}

# ---------------------------------------------------------------- path fits
# SENSE's admittance at idle: a capacitance in series with each path's
# coupling node. p is {high fall pole_fall rise pole_rise}: the capacitance
# left at high frequency, each path's share that rolls off above its node's
# pole (Hz). Returns the real and imaginary parts at f.
proc model::coupling_form {p f} {
    lassign $p high fall pole_fall rise pole_rise
    if {$pole_fall <= 0 || $pole_rise <= 0} { error "out of range" }
    set w [expr {2 * acos(-1) * $f}]
    set xf [expr {$f / $pole_fall}]
    set xr [expr {$f / $pole_rise}]
    list [expr {$w * ($fall * $xf / (1 + $xf * $xf) + $rise * $xr / (1 + $xr * $xr))}] \
         [expr {$w * ($high + $fall / (1 + $xf * $xf) + $rise / (1 + $xr * $xr))}]
}

# The fall path's parameters from the coupling fit (a dict of fall, vin,
# pole_fall and total) and the fitted list, in logs: n cnf vt spec zone gain
# clf bleed, with cnf, spec, zone, clf and bleed per ampere of the idle
# current. sf's own capacitance (MCF's gate and the junctions, tens of fF)
# is left out, so the fall share of the coupling, CCF²/(CCF + CCV), and
# VIN's transfer, CCF·CCV/(CCF + CCV), give CCF and CCV, and the node's pole
# gives the idle current.
proc model::fall_params {coupling ut logp} {
    if {[llength $logp] != 8} { error "the fall path has 8 fitted values, not [llength $logp]" }
    lassign [lmap value $logp {expr {exp($value)}}] n cnf vt spec zone gain clf bleed
    if {$n < 0.5 || $n > 4 || $vt < 0.05 || $vt > 2} { error "out of range" }
    set ccf [expr {[dict get $coupling fall] + [dict get $coupling vin]}]
    set total [expr {$ccf * $ccf / [dict get $coupling fall]}]
    set idle [expr {2 * acos(-1) * [dict get $coupling pole_fall] * $n * $ut * $total}]
    dict create fall_ccf $ccf fall_ccv [expr {$total - $ccf}] fall_idle $idle \
        fall_n $n fall_cnf [expr {$cnf * $idle}] fall_zone [expr {$zone * $idle}] fall_vt $vt \
        fall_spec [expr {$spec * $idle}] fall_gain $gain fall_clf [expr {$clf * $idle}] \
        fall_bleed [expr {$bleed * $idle}] p_ut $ut
}

# The rise path's coupling: what SENSE's capacitance leaves beside CCF is
# CCR, and its rolled-off share and pole give gr's capacitance and RBR.
proc model::rise_coupling {coupling ccf} {
    set ccr [expr {[dict get $coupling total] - $ccf}]
    set rise [dict get $coupling rise]
    if {$ccr <= $rise} { error "the rise path's coupling ratio comes out at 1 or above" }
    set total [expr {$ccr * $ccr / $rise}]
    dict create rise_ccr $ccr rise_cgr [expr {$total - $ccr}] \
        rise_rbr [expr {1 / (2 * acos(-1) * [dict get $coupling pole_rise] * $total)}]
}

# The rise path's parameters from its coupling and the fitted list, in
# logs: n tnx zone vt spec sspec svt sn
proc model::rise_params {rise_coupling ut logp} {
    if {[llength $logp] != 8} { error "the rise path has 8 fitted values, not [llength $logp]" }
    set params [dict merge $rise_coupling [dict create p_ut $ut]]
    foreach name {rise_n rise_tnx rise_zone rise_vt rise_spec rise_sspec rise_svt rise_sn} value $logp {
        dict set params $name [expr {exp($value)}]
    }
    dict with params {
        if {$rise_n < 0.5 || $rise_n > 4 || $rise_vt < 0.05 || $rise_vt > 2 || $rise_svt < 0.05 || $rise_svt > 2
            || $rise_sn < 0.1 || $rise_sn > 5} {
            error "out of range"
        }
    }
    return $params
}

# weights of a grid's points, the square root of their share of time in
# units of unit
proc model::grid_weights {grid unit} {
    set count [llength $grid]
    set weights {}
    for {set k 0} {$k < $count} {incr k} {
        set lo [lindex $grid [expr {max($k - 1, 0)}]]
        set hi [lindex $grid [expr {min($k + 1, $count - 1)}]]
        lappend weights [expr {sqrt(($hi - $lo) / (2 * $unit))}]
    }
    return $weights
}

# Current into SENSE: CCF across SENSE and sf, and CCR across SENSE and
# gr, which follows SENSE through its high pass
proc model::sense_current {ccf rise_coupling grid sense sf} {
    dict with rise_coupling {
        set share [expr {$rise_ccr / ($rise_ccr + $rise_cgr)}]
        set tau [expr {$rise_rbr * ($rise_ccr + $rise_cgr)}]
    }
    set g 0.0
    set gr {0.0}
    foreach t0 [lrange $grid 0 end-1] t1 [lrange $grid 1 end] s0 [lrange $sense 0 end-1] s1 [lrange $sense 1 end] {
        set g [expr {($g + $share * ($s1 - $s0)) / (1 + ($t1 - $t0) / $tau)}]
        lappend gr $g
    }
    set across_fall [model::derivative $grid [lmap s $sense v $sf {expr {$s - $v}}]]
    set across_rise [model::derivative $grid [lmap s $sense v $gr {expr {$s - $v}}]]
    lmap a $across_fall b $across_rise {expr {$ccf * $a + $rise_ccr * $b}}
}

# Residuals of the fall path against block runs, each {grid sense pull
# current}: the pull from the gate and the current into SENSE
proc model::fall_residuals {coupling ut runs logp} {
    set fall [model::fall_params $coupling $ut $logp]
    set ccf [dict get $fall fall_ccf]
    set rise [model::rise_coupling $coupling $ccf]
    set r {}
    foreach run $runs {
        lassign $run grid sense pull current
        if {[llength $pull] != [llength $grid] || [llength $current] != [llength $grid]} { error "run lists of unequal length" }
        lassign [model::fall_path $fall $grid $sense] model_pull sf
        set model_current [model::sense_current $ccf $rise $grid $sense $sf]
        set pull_scale [expr {max([tcl::mathfunc::max {*}$pull], 20e-6)}]
        set current_scale [expr {max([tcl::mathfunc::max {*}[lmap i $current {expr {abs($i)}}]], 1e-9)}]
        foreach w [model::grid_weights $grid 1e-9] m $model_pull o $pull mc $model_current oc $current {
            lappend r [expr {$w * ($m - $o) / $pull_scale}] [expr {$w * ($mc - $oc) / $current_scale}]
        }
    }
    return $r
}

# Residuals of the rise path's sink against block runs, each {grid sense
# sink}
proc model::rise_residuals {rise_coupling ut runs logp} {
    set params [model::rise_params $rise_coupling $ut $logp]
    set r {}
    foreach run $runs {
        lassign $run grid sense sink
        if {[llength $sink] != [llength $grid]} { error "run lists of unequal length" }
        set scale [expr {max([tcl::mathfunc::max {*}$sink], 100e-6)}]
        foreach w [model::grid_weights $grid 10e-9] m [model::rise_path $params $grid $sense] o $sink {
            lappend r [expr {$w * ($m - $o) / $scale}]
        }
    }
    return $r
}

# The tail's added pull-up against the sink, saturating as MNTL caps the
# copy: points {sink added}, p {limit knee}
proc model::tail_residuals {points p} {
    lassign $p limit knee
    if {$limit <= 0 || $knee <= 0} { error "out of range" }
    set r {}
    foreach point $points {
        lassign $point sink added
        lappend r [expr {($limit * $sink / ($sink + $knee) - $added) / (abs($added) + 0.2e-6)}]
    }
    return $r
}

# ---------------------------------------------------------------- correction amplifier
# A sweep of an output current that falls as the input rises: returns the
# input where the current is zero, the transconductance there and the mean
# of the currents at the sweep's two ends.
proc model::falling_sweep {inputs currents} {
    set count [llength $inputs]
    if {$count < 3 || [llength $currents] != $count} { error "sweep lists of unequal or too short length" }
    foreach value [concat $inputs $currents] {
        if {![model::is_number $value]} { error "not a number in the sweep: $value" }
    }
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $inputs $k] <= [lindex $inputs [expr {$k-1}]]} { error "the sweep's input does not rise" }
    }
    if {[catch {model::crossing $inputs $currents 0.0} zero]} { error "the current never crosses zero" }
    set gm [expr {-[model::slope_at $inputs $currents $zero]}]
    set limit [expr {([lindex $currents 0] - [lindex $currents end]) / 2}]
    if {$gm <= 0 || $limit <= 0} { error "the sweep has the wrong sense" }
    list $zero $gm $limit
}

# ---------------------------------------------------------------- wake-up hold
# HOLD's timing from a wake-up run of husreg_mode: the delay from EN rising
# through VIN/2 to HOLD falling through VIN/2, and HOLD's fall from 90 % to
# 10 % of VIN. HOLD must be high when EN rises.
proc model::hold_timing {times en hold vin} {
    set count [llength $times]
    if {$count < 2 || [llength $en] != $count || [llength $hold] != $count} {
        error "wake-up lists of unequal or too short length"
    }
    foreach value [concat $times $en $hold [list $vin]] {
        if {![model::is_number $value]} { error "not a number in the wake-up run: $value" }
    }
    if {$vin <= 0} { error "VIN of $vin V" }
    if {[catch {model::crossing $times $en [expr {$vin / 2}]} rise]} { error "EN never crosses VIN/2" }
    if {[lindex $en 0] >= $vin / 2} { error "EN starts high" }
    set k [lsearch -real -sorted -increasing -bisect $times $rise]
    set after_times [lrange $times $k end]
    set after_hold  [lrange $hold $k end]
    if {[lindex $after_hold 0] < 0.9 * $vin} { error "HOLD is not high when EN rises" }
    set levels {}
    foreach share {0.5 0.9 0.1} {
        if {[catch {model::crossing $after_times $after_hold [expr {$share * $vin}]} time]} {
            error "HOLD never falls through [expr {$share * 100}] % of VIN"
        }
        lappend levels $time
    }
    lassign $levels half high low
    list [expr {$half - $rise}] [expr {$low - $high}]
}

# Least-squares line through points {gate y}, which must rise with the
# gate; returns its slope and the gate voltage where it crosses zero.
proc model::gate_line {points} {
    if {[llength $points] < 3} { error "too few points for a line" }
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        incr n
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det <= 0} { error "the points share one gate voltage" }
    set slope [expr {($n * $sxy - $sx * $sy) / $det}]
    if {$slope <= 0} { error "the line does not rise with the gate" }
    set offset [expr {($sy - $slope * $sx) / $n}]
    list $slope [expr {-$offset / $slope}]
}

# Square law of a switch from points {gate current}: sqrt(current) is
# fitted as a line in the gate voltage. Returns the current's scale per
# volt squared and the threshold.
proc model::square_law {points} {
    if {[llength $points] < 3} { error "too few points for the square law" }
    set roots {}
    foreach point $points {
        lassign $point x current
        if {![model::is_number $x] || ![model::is_number $current]} { error "not a number in the square law: $point" }
        if {$current < 0} { error "negative current $current in the square law" }
        lappend roots [list $x [expr {sqrt($current)}]]
    }
    lassign [model::gate_line $roots] slope threshold
    list [expr {$slope * $slope}] $threshold
}

# A switch in triode from points {gate conductance}: the conductance is
# fitted as a line in the gate voltage. Returns its slope (S/V) and the
# threshold.
proc model::triode_law {points} {
    if {[llength $points] < 3} { error "too few points for the triode law" }
    foreach point $points {
        if {[llength $point] != 2 || ![model::is_number [lindex $point 0]] || ![model::is_number [lindex $point 1]]} {
            error "not a number in the triode law: $point"
        }
    }
    model::gate_line $points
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
