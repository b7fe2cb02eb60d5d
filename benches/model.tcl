#!/usr/bin/env tclsh
# ============================================================================
# model.tcl    model parameters from block runs, model against transistors
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_lib.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set dir     $env(SIGNOFF_DIR)
set temp    $env(SIGNOFF_TEMP)
set osdi    [file join $root build model husreg.osdi]
set top_level [file join $root spice husreg.spice]
if {![file readable $osdi]} { puts stderr "model: $osdi is not built"; exit 2 }
cd $dir

# conditions of the model rows
set vin   1.8
set vout  1.4
set iload 0.02
set vref  0.7
set ut    [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]

# ---------------------------------------------------------------- ngspice
# spice_start writes a deck and starts ngspice on it in the background;
# spice_finish waits for that run and returns its log. Any error fails the
# whole bench. spice runs one deck at once.
proc spice_start {name text} {
    set handle [open $name.sp w]
    puts $handle $text
    close $handle
    # opened for writing, as its output goes to the log; ngspice -b reads
    # nothing from it
    return [open "|ngspice -b $name.sp >& $name.log" w]
}

proc spice_finish {name run} {
    set status [catch {close $run} message]
    set handle [open $name.log]
    set log [read $handle]
    close $handle
    if {$status} {
        puts stderr "model: ngspice failed on $name.sp: $message"
        exit 1
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)|no such vector|not available or has zero length|measure.*failed|singular matrix|timestep too small} $line]} {
            puts stderr "model: $name.sp: $line"
            exit 1
        }
    }
    return $log
}

proc spice {name text} {
    return [spice_finish $name [spice_start $name $text]]
}

proc printed {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![model::is_number $value]} {
        puts stderr "model: no figure $name in the log"
        exit 1
    }
    return $value
}

proc blocks_deck {title body} {
    global header netlist
    return "$title\n.include $header\n.include $netlist\n$body\n.end"
}

proc data {file} {
    if {[catch {model::read_data $file} rows]} { puts stderr "model: $rows"; exit 1 }
    return $rows
}

# ---------------------------------------------------------------- model decks
proc model_card {params} {
    set card ".model husreg_model husreg"
    dict for {name value} $params { append card "\n+ $name=[format %.8g $value]" }
    return $card
}

# A bench deck of the project with husreg as the model or as transistors,
# writing the output to a data file as well
proc bench_deck {bench dut values data vectors} {
    global root header netlist top_level osdi p
    set handle [open [file join $root benches $bench.spice]]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set title [lindex $lines 0]
    set body [join [lrange $lines 1 end] \n]
    set body [regsub -line {^\.include\s+spice/husreg\.spice\s*$} $body ""]
    set body [regsub -line {^\.end\s*$} $body ""]
    set body [regsub -line {^\.endc\s*$} $body "wrdata $data $vectors\n.endc"]
    set params ""
    foreach {name value} $values { append params ".param $name=$value\n" }
    if {$dut eq "model"} {
        set top_text "[model_card $p]\n.subckt husreg VIN VOUT VREF IBIAS VSS EN\nndut VIN VOUT VREF IBIAS VSS EN husreg_model\n.ends husreg"
        set body [regsub {\.control} $body ".control\npre_osdi $osdi"]
    } else {
        set top_text ".include $header\n.include $netlist\n.include $top_level"
    }
    # parameters again after the body, so that they win over its defaults
    return "$title\n$params$top_text\n$body\n$params.end"
}

# ---------------------------------------------------------------- transistor runs
# The regulator's own runs for the comparisons at the end depend on no
# fitted parameter, so they run in the background beside the block runs.
set running {}
foreach {name bench values vectors} [list \
        psrr_transistors     psrr     [list vdd $vin iload $iload]            gain_db \
        loadstep_transistors loadstep [list vdd $vin]                         v(vout) \
        steps_transistors_0_20 steps  [list vdd $vin iload 0 istep 0.02]     v(vout) \
        steps_transistors_20_0 steps  [list vdd $vin iload 0 istep -0.02]    v(vout) \
        wakeup_transistors   enable   [list vdd $vin iload 0 en_start 0]      v(vout) \
        powerdown_transistors enable  [list vdd $vin iload 0 en_start 1]      v(vout)] {
    dict set running $name [spice_start $name [bench_deck $bench transistors $values $name.dat $vectors]]
}

# ---------------------------------------------------------------- divider
set log [spice divider [blocks_deck "husreg_div ratio" "
vout  vout 0 $vout
xdiv  vout vfb 0 husreg_div
.control
optran 1 1 1 0 0 0
set num_threads=1
op
let vfb_v = v(vfb)
let idiv_a = i(vout)
print vfb_v idiv_a
.endc"]]
set vfb  [printed $log vfb_v]
set idiv [expr {-[printed $log idiv_a]}]
dict set p r_top    [expr {($vout - $vfb) / $idiv}]
dict set p r_bottom [expr {$vfb / $idiv}]

# ---------------------------------------------------------------- pass device
# VSD from 50 mV to 800 mV, gate from VSS to VIN
set log [spice pass [blocks_deck "husreg_pass output family" "
vin   vin 0 $vin
vout  vout 0 $vout
vg    gate 0 0
xpass vin gate vout husreg_pass
.control
optran 1 1 1 0 0 0
set num_threads=1
dc vg 0 $vin 0.01 vout [expr {$vin - 0.05}] [expr {$vin - 0.8}] -0.05
let id = i(vout)
wrdata pass_dc.dat id
.endc"]]
set rows [data pass_dc.dat]
set gates [expr {round($vin / 0.01) + 1}]
if {[llength $rows] != 16 * $gates} { puts stderr "model: pass sweep has [llength $rows] points"; exit 1 }
set points {}
set nominal {}
for {set k 0} {$k < [llength $rows]} {incr k} {
    lassign [lindex $rows $k] gate current
    set vsd [expr {0.05 * (1 + $k / $gates)}]
    if {abs($vsd - ($vin - $vout)) < 1e-6} { lappend nominal [list $gate $current] }
    if {$current > 1e-6 && $current < 0.03} { lappend points [list [expr {$vin - $gate}] $vsd $current] }
}
lassign [model::fit_pass $points $ut] pass pass_rms
foreach name {p_is p_vt p_n p_lambda p_sigma p_vsat p_power} value $pass { dict set p $name $value }
dict set p p_ut $ut

# gate voltages at no load (the divider alone), 2 mA and 20 mA
set gate_axis    [lreverse [model::column $nominal 0]]
set current_axis [lreverse [model::column $nominal 1]]
set vg0  [model::crossing $gate_axis $current_axis $idiv]
set vg2  [model::crossing $gate_axis $current_axis 2e-3]
set vg20 [model::crossing $gate_axis $current_axis $iload]

# capacitances at 20 mA, from the currents into the sources at 1 MHz
set log [spice pass_ac [blocks_deck "husreg_pass capacitances" "
vin   vin 0 $vin
vout  vout 0 $vout
vg    gate 0 $vg20
xpass vin gate vout husreg_pass
.control
optran 1 1 1 0 0 0
set num_threads=1
alter vg ac=1
ac lin 1 1meg 1meg
let cgg = imag(-i(vg))/(2*pi*1e6)
let cgd = imag(i(vout))/(2*pi*1e6)
print cgg cgd
alter vg ac=0
alter vin ac=1
ac lin 1 1meg 1meg
let cgs = imag(i(vg))/(2*pi*1e6)
let cds = imag(i(vout))/(2*pi*1e6)
print cgs cds
.endc"]]
dict set p c_gs [printed $log cgs]
dict set p c_gd [printed $log cgd]
dict set p c_ds [printed $log cds]
set cgg_pass [printed $log cgg]

# ---------------------------------------------------------------- bias
# IBIAS as the benches feed it, 5 uA with 10 Mohm from VIN, so the bias
# moves with VIN here as in the regulator; vib measures the pin current.
set bias_lines "
vin   vin 0 $vin
vib   vin vsrc 0
ibias vsrc ibias 5u
rbias vsrc ibias 10meg
xbias vin 0 ibias pbias ncas pcas husreg_bias"

# The correction amplifier's characteristics (section below) take the
# longest of the block runs and depend only on these lines, so they run in
# the background from here. RUN sits on VIN, as MPRN holds it in the
# regulator, for every sweep but the last, which sweeps INN again with RUN
# at VSS.
set ca_run [spice_start ca [blocks_deck "husreg_ca characteristics" "$bias_lines
vref  inp 0 $vref
vfb   inn 0 $vref
vo    out 0 $vref
vrun  run vin 0
xca   vin 0 inp inn out pbias ibias ncas pcas run husreg_ca
.control
optran 1 1 1 0 0 0
set num_threads=1
op
let supply_a = -i(vin) - i(vib)
print supply_a
dc vfb [expr {$vref - 0.05}] [expr {$vref + 0.05}] 0.001
let ica = i(vo)
wrdata ca_input.dat ica
meas dc zero_ca when ica=0
alter vfb dc=\$&zero_ca
dc vo [expr {$vref - 0.25}] [expr {$vref + 0.25}] 0.002
let ica = i(vo)
wrdata ca_output.dat ica
alter vo ac=1
ac lin 1 10 10
let g_ca = real(-i(vo))
print g_ca
ac lin 1 1meg 1meg
let c_ca = imag(-i(vo))/(2*pi*1e6)
print c_ca
alter vo ac=0
alter vin ac=1
ac lin 1 10k 10k
let c_ref_vin = imag(i(vref))/(2*pi*1e4)
let c_fb_vin = imag(i(vfb))/(2*pi*1e4)
print c_ref_vin c_fb_vin
ac dec 10 1 100k
let yr = real(i(vo))
let yc = imag(i(vo))/(2*pi*real(frequency))
wrdata ca_supply.dat yr yc
alter vin ac=0
alter vrun dc=-$vin
dc vfb [expr {$vref - 0.05}] [expr {$vref + 0.05}] 0.001
let ica = i(vo)
wrdata ca_held.dat ica
.endc"]]
set log [spice bias [blocks_deck "husreg_bias supply" "$bias_lines
.control
optran 1 1 1 0 0 0
set num_threads=1
op
let ibias_v = v(ibias)
let ibias_a = i(vib)
let supply_a = -i(vin) - i(vib)
print ibias_v ibias_a supply_a
.endc"]]
dict set p r_ibias [expr {[printed $log ibias_v] / [printed $log ibias_a]}]
set supply_bias [printed $log supply_a]

# ---------------------------------------------------------------- error amplifier
# INP swept against INN at VREF, the gate held at the pass device's no-load,
# 2 mA and 20 mA voltages. HOLD is tied low in every run of husreg_ea, as it
# is once the regulator has woken. The gate node's conductance at each, and its
# current from VIN at 20 mA, are taken where the output current is zero,
# as it is in regulation. SENSE sits on VOUT, as in the regulator.
set sweeps ""
foreach {label gate} [list g0 $vg0 g2 $vg2 g20 $vg20] {
    append sweeps "
alter vg dc=$gate
dc vinp [expr {$vref - 0.15}] [expr {$vref + 0.15}] 0.0005
let iea = i(vg)
wrdata ea_$label.dat iea
meas dc zero_$label when iea=0
alter vinp dc=\$&zero_$label
alter vg ac=1
ac lin 1 10 10
let gout_$label = real(-i(vg))
print gout_$label
alter vg ac=0"
}
set log [spice ea [blocks_deck "husreg_ea characteristics" "$bias_lines
vinp  inp 0 $vref
vinn  inn 0 $vref
vout  vout 0 $vout
vg    out 0 $vg0
rrun  run 0 1g
xea   vin 0 inp inn out vout pbias run ibias vout 0 husreg_ea
.control
optran 1 1 1 0 0 0
set num_threads=1
op
let supply_a = -i(vin) - i(vib)
print supply_a
$sweeps
alter vin ac=1
ac lin 1 10 10
let gvin = -real(i(vg))
let det_gvin = real(-i(vinn))
print gvin det_gvin
ac lin 1 10k 10k
let c_det_vin = imag(-i(vinn))/(2*pi*1e4)
let c_inp_vin = imag(i(vinp))/(2*pi*1e4)
print c_det_vin c_inp_vin
alter vin ac=0
alter vg ac=1
ac dec 10 1 30k
let ydr = real(-i(vinn))
let ydc = imag(-i(vinn))/(2*pi*real(frequency))
wrdata ea_detector_ac.dat ydr ydc
alter vg ac=0
dc vg 0 $vin 0.005
let idet = -i(vinn)
wrdata ea_detector.dat idet
alter vg dc=$vg20
alter vout ac=1
ac lin 1 1meg 1meg
let cm = imag(i(vg))/(2*pi*1e6)
print cm
alter vout ac=0
alter vg ac=1
ac lin 1 1meg 1meg
let cout = imag(-i(vg))/(2*pi*1e6)
print cout
.endc"]]
set supply_ea [printed $log supply_a]
dict set p c_m [printed $log cm]
set c_ea [expr {[printed $log cout] - [dict get $p c_m]}]

# gm at the zero of the output current, limits at the sweep's ends
foreach label {g0 g2 g20} {
    set rows [data ea_$label.dat]
    set inputs {}
    foreach value [model::column $rows 0] { lappend inputs [expr {$value - $vref}] }
    set currents [model::column $rows 1]
    set zero($label) [model::crossing $inputs $currents 0.0]
    set gm($label)   [model::slope_at $inputs $currents $zero($label)]
    set up($label)   [lindex $currents end]
    set down($label) [expr {-[lindex $currents 0]}]
    if {$gm($label) <= 0 || $up($label) <= 0 || $down($label) <= 0} {
        puts stderr "model: the error amplifier sweep $label has the wrong sense"
        exit 1
    }
}
foreach {name label} {ea_gm0 g0 ea_gm20 g20} { dict set p $name $gm($label) }
foreach {name label} {ea_up0 g0 ea_up20 g20} { dict set p $name $up($label) }
foreach {name label} {ea_down0 g0 ea_down20 g20} { dict set p $name $down($label) }

# the replica's share at 2 mA sets the knee of the tail against the load
set share [expr {($gm(g2) - $gm(g0)) / ($gm(g20) - $gm(g0))}]
set share [expr {min(max($share, 0.05), 0.95)}]
dict set p ea_knee [expr {2e-3 / (0.5 * log((1 + $share) / (1 - $share)))}]

# The gate node's own conductance and the gate voltage at which it needs no
# current from the amplifier, at no load and 20 mA
foreach {label gate} [list 0 $vg0 20 $vg20] {
    set conductance [printed $log gout_g$label]
    if {$conductance <= 0} { puts stderr "model: the gate node's conductance is not positive"; exit 1 }
    dict set p ea_gout$label $conductance
    dict set p ea_vh$label [expr {$gate - $gm(g$label) * $zero(g$label) / $conductance}]
}
dict set p ea_gvin [printed $log gvin]
dict set p det_gvin [printed $log det_gvin]
dict set p c_det_vin [printed $log c_det_vin]
set c_fb_ea [printed $log c_inp_vin]
dict set p vin_q $vin

# Dropout detector against the gate voltage: a logistic above the leakage
# floor that it reaches once the gate is off. Its tail reaches into the
# regulating range, where its slope moves VREFV with the gate, so the width
# is fitted on the tail (from a hundredth of the floor above it up to a
# thirtieth of the top) and the height on the current at VSS.
set rows [data ea_detector.dat]
set floor [lindex $rows end 1]
set top [lindex $rows 0 1]
dict set p det_floor $floor
set detector_points {}
foreach row $rows {
    lassign $row gate current
    set above [expr {$current - $floor}]
    if {$above > 0.01 * $floor && $current < $top / 30} { lappend detector_points [list $gate $above] }
}
if {[llength $detector_points] < 5} { puts stderr "model: the dropout detector has no tail to fit"; exit 1 }
proc detector_residuals {points top p} {
    lassign $p middle width
    if {$width <= 1e-4} { error "out of range" }
    set height [expr {$top * (1 + exp(-$middle / $width))}]
    set r {}
    foreach point $points {
        lassign $point gate current
        lappend r [expr {log($height / (1 + exp(($gate - $middle) / $width)) / $current)}]
    }
    return $r
}
set middle [model::crossing [model::column $rows 0] [model::column $rows 1] [expr {$top / 2}]]
lassign [model::fit [list detector_residuals $detector_points [expr {$top - $floor}]] [list $middle 0.03]] fitted detector_rms
lassign $fitted middle width
dict set p det_vg $middle
dict set p det_vs $width
dict set p det_max [expr {($top - $floor) * (1 + exp(-$middle / $width))}]

# The detector's mirror node carries picoamperes in regulation, so its
# small-signal part falls off through a pole near a few hundred hertz, and a
# capacitive part remains. Both come from the gate's admittance into INN at
# 20 mA, fitted up to 3 kHz. The run with VIN alone gives nearly the opposite
# capacitive part (c_det_vin), so the two are kept apart.
proc detector_form {p f} {
    lassign $p conductance pole cap
    if {$pole <= 0} { error "out of range" }
    set x [expr {$f / $pole}]
    list [expr {$conductance / (1 + $x * $x)}] \
         [expr {-$conductance * $x / (1 + $x * $x) + 2 * acos(-1) * $f * $cap}]
}
set rows [data ea_detector_ac.dat]
set admittance_points [model::admittance_points $rows 3e3]
set start [list [lindex $rows 0 1] 300.0 [lindex $rows end 2]]
lassign [model::fit [list model::admittance_residuals detector_form $admittance_points] $start] fitted detector_ac_rms
lassign $fitted detector_g0 pole cap
dict set p det_tau [expr {1 / (2 * acos(-1) * $pole)}]
dict set p c_det $cap

# ---------------------------------------------------------------- transient path
# husreg_ea with SENSE driven on its own while VOUT and the gate are held at
# the no-load point, so Cm carries no current: the gate's current is the
# fall path's pull and VOUT's the rise path's sink. INP sits at the zero of
# the output current for the fall runs, and 150 mV above INN for the rise
# runs, where the gate's current is the pull-up limit that the sink's tail
# copy raises.
proc path_deck {label inp sense analysis} {
    global bias_lines vref vout vg0
    blocks_deck "husreg_ea transient path, $label" "$bias_lines
vinp   inp   0 $inp
vinn   inn   0 $vref
vout   vout  0 $vout
vg     out   0 $vg0
rrun   run   0 1g
vsense sense 0 $sense
xea    vin 0 inp inn out vout pbias run ibias sense 0 husreg_ea
.control
optran 1 1 1 0 0 0
set num_threads=1
$analysis
.endc"
}

# SENSE as a PWL source from deviations {t dv ...} from VOUT
proc sense_source {points} {
    global vout
    set text "pwl("
    foreach {t dv} $points { append text [format " %.6g %.6g" $t [expr {$vout + $dv}]] }
    return "$text )"
}

# SENSE falling as a load ramp of slope (A/s) would start to pull 100 pF
# down, to depth, then held for hold and back to rest over back
proc load_edge {slope depth hold back} {
    set k [expr {$slope / (2 * 100e-12)}]
    set end [expr {sqrt($depth / $k)}]
    set points {0 0 1e-6 0}
    for {set step 1} {$step <= 20} {incr step} {
        set t [expr {$end * $step / 20.0}]
        lappend points [expr {1e-6 + $t}] [expr {-$k * $t * $t}]
    }
    if {$hold > 0} { lappend points [expr {1e-6 + $end + $hold}] [expr {-$depth}] }
    if {$back > 0} { lappend points [expr {1e-6 + $end + $hold + $back}] 0 }
    return $points
}

set inp_zero [expr {$vref + $zero(g0)}]
set inp_high [expr {$vref + 0.15}]

# Coupling at idle: SENSE's admittance, a capacitance into each path's
# node, and VIN's transfer into SENSE far above the fall path's pole. The
# branch with the lower pole is the rise path's.
set log [spice path_ac [path_deck "SENSE admittance" $inp_zero $vout "
alter vsense ac=1
ac dec 20 10 100meg
let yr = real(-i(vsense))
let yc = imag(-i(vsense))/(2*pi*real(frequency))
wrdata path_ac.dat yr yc
alter vsense ac=0
alter vin ac=1
ac lin 1 10meg 10meg
let c_vin_sense = imag(i(vsense))/(2*pi*1e7)
print c_vin_sense"]]
set c_vin_sense [printed $log c_vin_sense]

set rows [data path_ac.dat]
set capacitances [model::column $rows 2]
set freqs [model::column $rows 0]
set low  [lindex $capacitances 0]
set high [lindex $capacitances end]
if {$low <= $high || $high <= 0} { puts stderr "model: SENSE's admittance does not roll off"; exit 1 }
set start [list $high [expr {($low - $high) / 2}] \
               [model::crossing $freqs $capacitances [expr {$high + 0.25 * ($low - $high)}]] \
               [expr {($low - $high) / 2}] \
               [model::crossing $freqs $capacitances [expr {$high + 0.75 * ($low - $high)}]]]
lassign [model::fit [list model::admittance_residuals model::coupling_form [model::admittance_points $rows 1e8]] $start] fitted coupling_rms
lassign $fitted high fall pole_fall rise pole_rise
if {$pole_rise >= $pole_fall} {
    lassign [list $fall $pole_fall $rise $pole_rise] rise pole_rise fall pole_fall
}
set coupling [dict create fall $fall pole_fall $pole_fall rise $rise pole_rise $pole_rise \
                  vin $c_vin_sense total [expr {$high + $fall + $rise}]]

# Fall runs: load edges at 20 mA/us, three times and a third of that, and
# two steady ramps. The path is integrated on the grid and fitted to the
# gate's and SENSE's currents.
set fall_stimuli [list \
    [load_edge 20e3 0.1 30e-9 100e-9] [load_edge 60e3 0.15 0 50e-9] [load_edge 6.7e3 0.06 0 0] \
    {0 0 1e-6 0 1.5e-6 -0.5} {0 0 1e-6 0 2e-6 -0.3}]
set fall_grid [model::grid 0.99e-6 {1.25e-6 1e-9 3.5e-6 25e-9}]
set fall_runs {}
set index 0
foreach stimulus $fall_stimuli {
    incr index
    spice path_fall_$index [path_deck "fall $index" $inp_zero [sense_source $stimulus] "
tran 0.5n 3.5u 0 0.5n
let pull = -i(vg)
let current = -i(vsense)
wrdata path_fall_$index.dat pull current"]
    set rows [data path_fall_$index.dat]
    set times [model::column $rows 0]
    set idle [lindex $rows 0 1]
    set pull [model::resample $times [lmap value [model::column $rows 1] {expr {$value - $idle}}] $fall_grid]
    set current [model::resample $times [model::column $rows 2] $fall_grid]
    lappend fall_runs [list $fall_grid [model::waveform $stimulus $fall_grid] $pull $current]
}
set start [lmap value [list 1.3 5e-8 0.55 1.35 2.4 100 2.8e-5 8] {expr {log($value)}}]
if {[catch {model::fit [list model::fall_residuals $coupling $ut $fall_runs] $start 60} result]} {
    puts stderr "model: fall path fit: $result"
    exit 1
}
lassign $result fitted fall_rms
set fall_params [model::fall_params $coupling $ut $fitted]
dict for {name value} $fall_params { if {$name ne "p_ut"} { dict set p $name $value } }

# Rise runs: SENSE up by 30, 20 and 50 mV over 1 or 0.5 us, and by 40 mV
# along a parabola over 0.7 us, fitted to VOUT's current. The rise path's
# coupling is what SENSE's capacitance leaves beside CCF.
set parabola {0 0 1e-6 0}
for {set step 1} {$step <= 20} {incr step} {
    lappend parabola [expr {1e-6 + 0.7e-6 * $step / 20.0}] [expr {0.04 * ($step / 20.0) ** 2}]
}
set rise_stimuli [list {0 0 1e-6 0 2e-6 0.03} {0 0 1e-6 0 1.5e-6 0.02} {0 0 1e-6 0 2e-6 0.05} $parabola]
set rise_grid [model::grid 0.9e-6 {4e-6 10e-9 25e-6 200e-9}]
set rise_runs {}
set tail_points {}
set index 0
foreach stimulus $rise_stimuli {
    incr index
    spice path_rise_$index [path_deck "rise $index" $inp_high [sense_source $stimulus] "
tran 2n 25u 0 2n
let sink = -i(vout)
let up = i(vg)
wrdata path_rise_$index.dat sink up v(run)"]
    set rows [data path_rise_$index.dat]
    set times [model::column $rows 0]
    set sink_idle [lindex $rows 0 1]
    set up_idle [lindex $rows 0 2]
    set sinks [lmap value [model::column $rows 1] {expr {$value - $sink_idle}}]
    set sampled [model::resample $times $sinks $rise_grid]
    lappend rise_runs [list $rise_grid [model::waveform $stimulus $rise_grid] $sampled]
    # the tail copy lags the sink's rise, so it is read as the sink decays
    set peak [lsearch -exact $sampled [tcl::mathfunc::max {*}$sampled]]
    foreach sink [lrange $sampled $peak end] limit [lrange [model::resample $times [model::column $rows 2] $rise_grid] $peak end] {
        if {$sink > 10e-6} { lappend tail_points [list $sink [expr {$limit - $up_idle}]] }
    }
    # RUN falls at half VIN; the sink at that instant holds the correction loop
    if {$index == 1} {
        if {[catch {model::crossing $times [model::column $rows 3] [expr {$vin / 2}]} fall_time]} {
            puts stderr "model: RUN never falls in the rise run"
            exit 1
        }
        dict set p run_sink [lindex [model::resample $times $sinks [list $fall_time]] 0]
    }
}
set rise_coupling [model::rise_coupling $coupling [dict get $p fall_ccf]]
set start [lmap value [list 2.5 4e-7 1.3 0.5 0.08 4e-3 0.6 1.4] {expr {log($value)}}]
if {[catch {model::fit [list model::rise_residuals $rise_coupling $ut $rise_runs] $start 60} result]} {
    puts stderr "model: rise path fit: $result"
    exit 1
}
lassign $result fitted rise_rms
dict for {name value} [model::rise_params $rise_coupling $ut $fitted] { if {$name ne "p_ut"} { dict set p $name $value } }

# the sink's tail copy, as a share of the pull-up limit's rise from no load
# to 20 mA
if {[llength $tail_points] < 5} { puts stderr "model: the rise path never sinks"; exit 1 }
set top [tcl::mathfunc::max {*}[model::column $tail_points 1]]
lassign [model::fit [list model::tail_residuals $tail_points] [list $top 1e-3]] fitted tail_rms
lassign $fitted tail_up tail_knee
set span [expr {[dict get $p ea_up20] - [dict get $p ea_up0]}]
if {$span <= 0} { puts stderr "model: the pull-up limit does not rise with the load"; exit 1 }
dict set p tail_max  [expr {$tail_up / $span}]
dict set p tail_knee $tail_knee

# ---------------------------------------------------------------- correction amplifier
# The run started after the bias lines
set log [spice_finish ca $ca_run]
set supply_ca [printed $log supply_a]
dict set p c_vin_ref [printed $log c_ref_vin]
dict set p c_vin_fb  [expr {[printed $log c_fb_vin] + $c_fb_ea}]
dict set p c_ca    [printed $log c_ca]
dict set p ca_gout [printed $log g_ca]

# Current from VIN into the output with the inputs at the zero of the output
# current: a conductance that steps up through a pole near 100 Hz in the
# cascode bias, and a capacitance, fitted as complex admittance up to 10 kHz
proc supply_form {p f} {
    lassign $p low high tau cap
    if {$tau <= 0} { error "out of range" }
    set x [expr {2 * acos(-1) * $f * $tau}]
    list [expr {$low + ($high - $low) * $x * $x / (1 + $x * $x)}] \
         [expr {($high - $low) * $x / (1 + $x * $x) + 2 * acos(-1) * $f * $cap}]
}
set rows [data ca_supply.dat]
set supply_points [model::admittance_points $rows 1e4]
set freqs [model::column $rows 0]
set reals [model::column $rows 1]
set low   [lindex $reals 0]
set high  [lindex $reals [lsearch -real -sorted -increasing -bisect $freqs 3000]]
set start [list $low $high [expr {1 / (2 * acos(-1) * [model::crossing $freqs $reals [expr {($low + $high) / 2}]])}] \
               [lindex $rows [lsearch -real -sorted -increasing -bisect $freqs 10000] 2]]
lassign [model::fit [list model::admittance_residuals supply_form $supply_points] $start] fitted supply_rms
foreach name {ca_gvin ca_gvin_hi ca_tvin ca_cvin} value $fitted { dict set p $name $value }

# input sweeps, running and held
foreach {file suffix} {ca_input.dat "" ca_held.dat _held} {
    set rows [data $file]
    set inputs [lmap value [model::column $rows 0] {expr {$value - $vref}}]
    if {[catch {model::falling_sweep $inputs [model::column $rows 1]} sweep]} {
        puts stderr "model: correction amplifier, $file: $sweep"
        exit 1
    }
    lassign $sweep zero_ca gm_ca max_ca
    dict set p ca_offset$suffix [expr {-$zero_ca}]
    dict set p ca_gm$suffix  $gm_ca
    dict set p ca_max$suffix $max_ca
}

# window clamp, fitted on the output sweep with the inputs balanced
set rows [data ca_output.dat]
set clamp_points {}
foreach row $rows { lappend clamp_points [list [expr {[lindex $row 0] - $vref}] [lindex $row 1]] }
proc clamp_residuals {points floor p} {
    lassign $p low high slope top width
    if {$top <= 0 || $slope <= 0 || $width <= 1e-5 || $low >= $high} { error "out of range" }
    set r {}
    foreach point $points {
        lassign $point x current
        set over  [expr {$width * [model::softplus [expr {($x - $high) / $width}]]}]
        set under [expr {$width * [model::softplus [expr {($low - $x) / $width}]]}]
        set model [expr {$top * (tanh($slope * $under / $top) - tanh($slope * $over / $top))}]
        lappend r [expr {($model - $current) / (abs($current) + $floor)}]
    }
    return $r
}
set currents [model::column $clamp_points 1]
set top  [expr {max([lindex $currents 0], -[lindex $currents end])}]
set low  [model::crossing [model::column $clamp_points 0] $currents [expr {0.1 * $top}]]
set high [model::crossing [model::column $clamp_points 0] $currents [expr {-0.1 * $top}]]
lassign [model::fit [list clamp_residuals $clamp_points 20e-9] [list $low $high 40e-6 $top 5e-3]] fitted clamp_rms
foreach name {clamp_low clamp_high clamp_gm clamp_max clamp_vs} value $fitted { dict set p $name $value }

# ---------------------------------------------------------------- power-down and wake-up
# The pass array's off current with its gate at VIN and VOUT at VSS
set log [spice pass_off [blocks_deck "husreg_pass off current" "
vin   vin 0 $vin
vout  vout 0 0
vg    gate 0 $vin
xpass vin gate vout husreg_pass
.control
optran 1 1 1 0 0 0
set num_threads=1
op
let ioff = i(vout)
print ioff
.endc"]]
dict set p p_ioff [printed $log ioff]
if {[dict get $p p_ioff] <= 0} { puts stderr "model: the pass array's off current is not positive"; exit 1 }

# husreg_mode with husreg_bias, its pins held where the regulator holds
# them. With EN low: the supply current, IBIAS's voltage and the switches'
# conductances at their held nodes. Then EN's thresholds both ways, and a
# wake-up with EN rising at 1 us, VOUT at 1.4 V, the gate at its no-load
# voltage and VREFV 5 mV below VREF, so that MNV carries a current.
set mode_lines "$bias_lines
vref   vref  0 $vref
vvrefv vrefv 0 $vref
vout   vout  0 0
vg     gate  0 $vin
ven    en    0 0
rrun   run   0 1g
xmode  vin 0 en vout gate ibias pbias vref vrefv run hold husreg_mode"
set switch_runs ""
foreach source {vout vg vvrefv} {
    append switch_runs "
alter $source ac=1
ac lin 1 10 10
let g_$source = real(-i($source))
print g_$source
alter $source ac=0"
}
set log [spice mode_off [blocks_deck "husreg_mode powered down" "$mode_lines
.control
optran 1 1 1 0 0 0
set num_threads=1
op
let supply_a = -i(vin) - i(vib)
let ibias_v = v(ibias)
let ibias_a = i(vib)
print supply_a ibias_v ibias_a
$switch_runs
dc ven 0 $vin 0.002
let on_up = v(xmode.on)
wrdata mode_en_up.dat on_up
dc ven $vin 0 -0.002
let on_down = v(xmode.on)
wrdata mode_en_down.dat on_down
.endc"]]
dict set p i_off [printed $log supply_a]
dict set p r_ibias_off [expr {[printed $log ibias_v] / [printed $log ibias_a]}]
foreach {name source} {r_discharge vout r_gate_off vg r_vrefv_hold vvrefv} {
    set conductance [printed $log g_$source]
    if {$conductance <= 0} { puts stderr "model: the switch at $source does not conduct with EN low"; exit 1 }
    dict set p $name [expr {1 / $conductance}]
}
if {[dict get $p i_off] < 0 || [dict get $p r_ibias_off] <= 0} {
    puts stderr "model: husreg_mode's power-down currents have the wrong sense"
    exit 1
}

# EN's threshold midway between the rising and the falling one
set thresholds {}
foreach way {up down} {
    set rows [data mode_en_$way.dat]
    if {[catch {model::crossing [model::column $rows 0] [model::column $rows 1] [expr {$vin / 2}]} threshold]} {
        puts stderr "model: the EN input never switches going $way"
        exit 1
    }
    lappend thresholds $threshold
}
dict set p en_ratio [expr {([lindex $thresholds 0] + [lindex $thresholds 1]) / (2 * $vin)}]

set mode_wake [regsub {vout   vout  0 0} $mode_lines "vout   vout  0 $vout"]
set mode_wake [regsub {vg     gate  0 \S+} $mode_wake "vg     gate  0 $vg0"]
set mode_wake [regsub {ven    en    0 0} $mode_wake "ven    en    0 pwl(0 0 1u 0 1.01u $vin)"]
set mnv_drop 5e-3
set mode_wake [regsub {vvrefv vrefv 0 \S+} $mode_wake "vvrefv vrefv 0 [expr {$vref - $mnv_drop}]"]
spice mode_wake [blocks_deck "husreg_mode wake-up" "$mode_wake
.control
optran 1 1 1 0 0 0
set num_threads=1
tran 10n 45u 0 20n
let sink = -i(vout)
let mnv = i(vvrefv)
wrdata mode_wake.dat v(en) v(hold) sink mnv
.endc"]
set rows [data mode_wake.dat]
set times [model::column $rows 0]
set holds [model::column $rows 2]
set sinks [model::column $rows 3]
set conductances [lmap current [model::column $rows 4] {expr {$current / $mnv_drop}}]
if {[catch {model::hold_timing $times [model::column $rows 1] $holds $vin} timing]} {
    puts stderr "model: husreg_mode wake-up: $timing"
    exit 1
}
lassign $timing hold_delay hold_taper
dict set p hold_delay $hold_delay
dict set p hold_taper $hold_taper

# MNK's sink at HOLD = VIN, over the first half of the delay, and its
# threshold from the square law along HOLD's fall
set held {}
foreach t $times sink $sinks {
    if {$t > 2e-6 && $t < 1e-6 + $hold_delay / 2} { lappend held $sink }
}
if {[llength $held] < 3} { puts stderr "model: no sink before HOLD falls"; exit 1 }
set hold_sink [expr {[tcl::mathop::+ {*}$held] / [llength $held]}]
set law_points {}
foreach t $times hold $holds sink $sinks {
    if {$t > 1e-6 + $hold_delay / 2 && $sink > 0.1 * $hold_sink && $sink < 0.8 * $hold_sink} {
        lappend law_points [list $hold $sink]
    }
}
if {[catch {model::square_law $law_points} law]} { puts stderr "model: hold sink: $law"; exit 1 }
dict set p hold_sink $hold_sink
dict set p hold_vt [lindex $law 1]

# MNV, its source at VREF, turns off well above MNK's threshold. Its
# conductance falls in triode along HOLD's fall, from 80 % to 10 % of the
# held value, and its zero gives the HOLD at which it opens.
set held {}
foreach t $times conductance $conductances {
    if {$t > 2e-6 && $t < 1e-6 + $hold_delay / 2} { lappend held $conductance }
}
set held_conductance [expr {[tcl::mathop::+ {*}$held] / [llength $held]}]
set triode_points {}
foreach t $times hold $holds conductance $conductances {
    if {$t > 1e-6 + $hold_delay / 2 && $conductance > 0.1 * $held_conductance && $conductance < 0.8 * $held_conductance} {
        lappend triode_points [list $hold $conductance]
    }
}
if {[catch {model::triode_law $triode_points} law]} { puts stderr "model: MNV: $law"; exit 1 }
dict set p hold_vt_vrefv [lindex $law 1]

# ---------------------------------------------------------------- wire loads
# The top level's estimated wire capacitances, added to the nodes they load
set handle [open $top_level]
set wires {}
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^c\w+\s+(\w+)\s+VSS\s+(\S+)} $line -> node value]} {
        dict set wires [string tolower $node] [model::spice_number $value]
    }
}
close $handle
foreach node {gate gateea vout vfb vrefv vref} {
    if {![dict exists $wires $node]} { puts stderr "model: no wire load on $node in $top_level"; exit 1 }
}
dict set p c_g   [expr {$c_ea + [dict get $wires gate] + [dict get $wires gateea]}]
dict set p c_fb  [dict get $wires vfb]
dict set p c_out [dict get $wires vout]
dict set p c_ca  [expr {[dict get $p c_ca] + [dict get $wires vrefv]}]
dict set p c_ref [dict get $wires vref]
dict set p i_q   [expr {$supply_ea + $supply_ca - $supply_bias}]

model::write_params husreg.params $p
set p [model::read_params husreg.params $model::names]

# ---------------------------------------------------------------- supply rejection
set log [spice psrr_model [bench_deck psrr model [list vdd $vin iload $iload] psrr_model.dat gain_db]]
set model_1k   [printed $log psrr_1k_db]
set model_100k [printed $log psrr_100k_db]
set log [spice_finish psrr_transistors [dict get $running psrr_transistors]]
set transistor_1k   [printed $log psrr_1k_db]
set transistor_100k [printed $log psrr_100k_db]

# off the notch, from the same sweeps
foreach dut {model transistors} {
    set rows [data psrr_$dut.dat]
    foreach f {300 3000} {
        if {[catch {model::at_frequency [model::column $rows 0] [model::column $rows 1] $f} gain]} {
            puts stderr "model: psrr_$dut.dat at $f Hz: $gain"
            exit 1
        }
        set off_notch($dut,$f) [expr {-$gain}]
    }
}

# ---------------------------------------------------------------- load steps
set log [spice loadstep_model [bench_deck loadstep model [list vdd $vin] loadstep_model.dat v(vout)]]
set model_undershoot [printed $log undershoot_mv]
set log [spice_finish loadstep_transistors [dict get $running loadstep_transistors]]
set transistor_undershoot [printed $log undershoot_mv]

# the family: 2 and 0 mA against 20 mA, both ways
set family {}
foreach {label light istep} {2_20 0.002 0.018 20_2 0.002 -0.018 0_20 0 0.02 20_0 0 -0.02} {
    set log [spice steps_model_$label [bench_deck steps model [list vdd $vin iload $light istep $istep] steps_model_$label.dat v(vout)]]
    dict set family $label [list [printed $log high_mv] [printed $log low_mv]]
    set before($label) [printed $log before_mv]
}

# 0 to 20 mA and back on the transistors
set log [spice_finish steps_transistors_0_20 [dict get $running steps_transistors_0_20]]
set transistor_before [printed $log before_mv]
set transistor_low    [printed $log low_mv]
set log [spice_finish steps_transistors_20_0 [dict get $running steps_transistors_20_0]]
set transistor_release_high [printed $log high_mv]
set transistor_release_low  [printed $log low_mv]

# ---------------------------------------------------------------- power-down and wake-up
# Wake-up at no load from the operating point with EN low, on the model and
# on the transistors
set log [spice wakeup_model [bench_deck enable model [list vdd $vin iload 0 en_start 0] wakeup_model.dat v(vout)]]
set wakeup_settle(model) [printed $log settle_us]
set wakeup_high(model)   [printed $log high_mv]
set log [spice_finish wakeup_transistors [dict get $running wakeup_transistors]]
set wakeup_settle(transistors) [printed $log settle_us]
set wakeup_high(transistors)   [printed $log high_mv]

# power-down: EN falls at 10 us, the current is read over the last 50 us
set log [spice powerdown_model [bench_deck enable model [list vdd $vin iload 0 en_start 1] powerdown_model.dat v(vout)]]
set powerdown(model) [printed $log iin_ua]
set discharge(model) [printed $log off_200us_mv]
set log [spice_finish powerdown_transistors [dict get $running powerdown_transistors]]
set powerdown(transistors) [printed $log iin_ua]
set discharge(transistors) [printed $log off_200us_mv]

# ---------------------------------------------------------------- model loop
# Return ratio of the error amplifier's transconductance from the output
# impedance at full and half gm (Blackman). Below about 10 kHz the dropout
# detector's leakage closes a loop through the gate with the output shorted,
# which the two-point form does not allow for, so the sweep starts there.
proc loop_run {label load} {
    global osdi vin p
    set half $p
    foreach name {ea_gm0 ea_gm20} { dict set half $name [expr {[dict get $p $name] / 2}] }
    set text "husreg model output impedance\n[model_card $p]\n[regsub {husreg_model} [model_card $half] husreg_half]"
    foreach copy {full half} {
        append text "
vin_$copy    vin_$copy    0            $vin
vrefs_$copy  vrefs_$copy  0            0.7
rref_$copy   vrefs_$copy  vref_$copy   10k
ibias_$copy  vin_$copy    ibias_$copy  5u
rbias_$copy  vin_$copy    ibias_$copy  10meg
rload_$copy  vout_$copy   0            [expr {1.4 / max($load, 1e-12)}]
cload_$copy  vout_$copy   0            100p
iprobe_$copy 0            vout_$copy   dc 0 ac 1
ndut_$copy   vin_$copy vout_$copy vref_$copy ibias_$copy 0 vin_$copy [expr {$copy eq "full" ? "husreg_model" : "husreg_half"}]"
    }
    append text "
.control
pre_osdi $osdi
optran 1 1 1 0 0 0
set num_threads=1
ac dec 40 10k 1g
let zf_re = real(v(vout_full))
let zf_im = imag(v(vout_full))
let zh_re = real(v(vout_half))
let zh_im = imag(v(vout_half))
wrdata $label.dat zf_re zf_im zh_re zh_im
.endc
.end"
    spice $label $text
    return [data $label.dat]
}

set margins {}
foreach load {0 0.02} {
    set rows [loop_run loop_model_$load $load]
    if {[catch {
        set ratio [model::return_ratio [model::column $rows 0] [model::column $rows 1] [model::column $rows 2] \
                       [model::column $rows 3] [model::column $rows 4]]
        model::margin {*}$ratio
    } result]} {
        puts stderr "model: loop at $load A: $result"
        exit 1
    }
    dict set margins $load $result
}

# ---------------------------------------------------------------- figures
puts [format "psrr_1k_db = %.2f" $model_1k]
puts [format "psrr_1k_transistors_db = %.2f" $transistor_1k]
puts [format "psrr_error_db = %.2f" [expr {abs($model_1k - $transistor_1k)}]]
puts [format "psrr_100k_db = %.2f" $model_100k]
puts [format "psrr_100k_transistors_db = %.2f" $transistor_100k]
foreach {f tag} {300 300 3000 3k} {
    puts [format "psrr_${tag}_db = %.2f" $off_notch(model,$f)]
    puts [format "psrr_${tag}_transistors_db = %.2f" $off_notch(transistors,$f)]
    puts [format "psrr_error_${tag}_db = %.2f" [expr {abs($off_notch(model,$f) - $off_notch(transistors,$f))}]]
}
puts [format "undershoot_mv = %.2f" $model_undershoot]
puts [format "undershoot_transistors_mv = %.2f" $transistor_undershoot]
dict for {load result} $margins {
    lassign $result margin crossover
    set tag [expr {$load == 0 ? "0ma" : "20ma"}]
    puts [format "pm_${tag}_deg = %.2f" $margin]
    puts [format "crossover_${tag}_hz = %.4g" $crossover]
}
puts [format "pm_deg = %.2f" [model::worst_margin [dict values $margins]]]
dict for {label result} $family {
    lassign $result high low
    puts [format "step_${label}_high_mv = %.2f" $high]
    puts [format "step_${label}_low_mv = %.2f" $low]
}

# undershoot against the mean before the step, as in the load-step bench
puts [format "step_0_20_low_transistors_mv = %.2f" $transistor_low]
puts [format "undershoot_0_20_mv = %.2f" [expr {$before(0_20) - [lindex [dict get $family 0_20] 1]}]]
puts [format "undershoot_0_20_transistors_mv = %.2f" [expr {$transistor_before - $transistor_low}]]
puts [format "step_20_0_high_transistors_mv = %.2f" $transistor_release_high]
puts [format "step_20_0_low_transistors_mv = %.2f" $transistor_release_low]

puts [format "wakeup_settle_model_us = %.2f" $wakeup_settle(model)]
puts [format "wakeup_settle_transistors_us = %.2f" $wakeup_settle(transistors)]
puts [format "wakeup_high_model_mv = %.2f" $wakeup_high(model)]
puts [format "wakeup_high_transistors_mv = %.2f" $wakeup_high(transistors)]
puts [format "powerdown_model_ua = %.4g" $powerdown(model)]
puts [format "powerdown_transistors_ua = %.4g" $powerdown(transistors)]
puts [format "discharge_200us_model_mv = %.4g" $discharge(model)]
puts [format "discharge_200us_transistors_mv = %.4g" $discharge(transistors)]
puts [format "hold_delay_us = %.2f" [expr {1e6 * [dict get $p hold_delay]}]]
puts [format "hold_taper_us = %.2f" [expr {1e6 * [dict get $p hold_taper]}]]

puts [format "pass_fit_rms_pct = %.2f" [expr {100 * $pass_rms}]]
puts [format "fall_fit_rms = %.4f" $fall_rms]
puts [format "rise_fit_rms = %.4f" $rise_rms]
