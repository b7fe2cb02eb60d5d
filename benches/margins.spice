husreg margins testbench
* ============================================================================
* margins.spice    distance of the switching parts from their trips
* ============================================================================
.include spice/husreg.spice

* ---------------------------------------------------------------- sources
vin    vin    0      {vdd}
vrefs  vrefs  0      0.7
rref   vrefs  vref   10k
ibias  vin    ibias  5u
rbias  vin    ibias  10meg

* ---------------------------------------------------------------- load
rload  vout   0      {1.4/max(iload,1e-12)}
cload  vout   0      100p

* ---------------------------------------------------------------- regulator
xdut   vin vout vref ibias 0 vin vfb vfbea gate gateea vout  husreg_open

* Both loops close through controlled sources of unity gain. Once the
* regulating state is known, the pass gate is held there and the EA's (+)
* input follows VREFV, so that stage 1 and the correction amplifier's input
* stay as they regulated while VREFV and the EA's output are forced.
egate  gate    gatefix gateea     0      1
vgate  gatefix 0       0
efb    vfbea   fbshift vfb        0      1
etrack fbshift fbbase  xdut.vrefv 0      0
vfbase fbbase  0       0

* probes on the EA's output and on VREFV, open in regulation
vforce force   0       0.7
rforce force   gateea  1e12
vhold  hold    0       0.7
rhold  hold    xdut.vrefv 1e12

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vin) v(vout) v(vref) v(gate) v(hold) v(xdut.vrefv) i(vhold)

* A part is taken to act once it moves 10 nA at VREFV, a twentieth of what
* the correction amplifier can deliver. Less only shifts VOUT, by about
* 0.5 mV per nA through the amplifier's gm/N, which the output rows judge.
set ith = 10e-9

* ---------------------------------------------------------------- regulation
op
let gate_0  = v(gate)
let vrefv_0 = v(xdut.vrefv)
let base    = -vrefv_0
set gate_0  = "$&gate_0"
set vrefv_0 = "$&vrefv_0"
set vout_0  = "$&v(vout)"
set vref_0  = "$&v(vref)"
set vin_0   = "$&v(vin)"

* ---------------------------------------------------------------- held state
* The held values are set from the vectors, because a variable keeps only
* six digits, which at the gate would already move VOUT by microvolts.
alter egate gain = 0
alter vgate dc = gate_0
alter etrack gain = 1
alter vfbase dc = base
alter vforce dc = gate_0
alter rforce resistance = 1m
alter vhold dc = vrefv_0
alter rhold resistance = 1m
op
if abs(i(vhold)) > $ith/10 | abs(v(vout) - $vout_0) > 100e-6
  echo "margins: the held state is not the regulating state"
  quit 1
end

* ---------------------------------------------------------------- detector
* The detector's current is read against its level with the gate at the
* input, where it is fully off. Bisection to 25 uV.
alter vforce dc = $vin_0
op
set off = "$&i(vhold)"
alter vforce dc = 0
op
if i(vhold) - $off > -$ith
  echo "margins: the detector never trips, even with the gate at 0 V"
else
  set on  = 0
  set off_gate = $vin_0
  repeat 16
    let mid = ($on + $off_gate)/2
    set mid = "$&mid"
    alter vforce dc = $mid
    op
    if $off - i(vhold) ge $ith
      set on = $mid
    else
      set off_gate = $mid
    end
  end
  let detector_trip_mv   = 500*($on + $off_gate)
  let detector_margin_mv = 1000*$gate_0 - detector_trip_mv
  print detector_trip_mv
  print detector_margin_mv
end
alter vforce dc = $gate_0

* ---------------------------------------------------------------- window clamp
* A coarse sweep finds the window. Its flattest step lies inside, where the
* clamp carries nothing, and sets the level that the clamp's own current is
* read against. Each edge is then bisected to 40 uV.
let from = $vref_0 - 0.12
let to   = $vref_0 + 0.08
dc vhold $&from $&to 10m
let drawn  = -i(vhold)
let sweep  = v(hold)
let n      = length(drawn)
let steps  = vector(n-1)
let points = vector(n)
let slope  = abs(drawn[1,n-1] - drawn[0,n-2])
let flat   = slope le vecmin(slope)
let k      = vecmin(flat*steps + (1-flat)*n)
let level  = (drawn[k] + drawn[k+1])/2
let sink   = drawn - level
let inside = sink ge -$ith
let j_low  = vecmin(inside*points + (1-inside)*n)
let beyond = sink ge $ith
let j_high = vecmin(beyond*points + (1-beyond)*n)
set level  = "$&level"
set window = $curplot

if j_low lt 1 | j_low ge n
  echo "margins: the clamp shows no bottom edge within the sweep"
else
  let outer = sweep[j_low-1]
  let inner = sweep[j_low]
  set outer = "$&outer"
  set inner = "$&inner"
  repeat 8
    let mid = ($outer + $inner)/2
    set mid = "$&mid"
    alter vhold dc = $mid
    op
    if -i(vhold) - $level ge -$ith
      set inner = $mid
    else
      set outer = $mid
    end
  end
  let clamp_low_mv        = 500*($outer + $inner) - 1000*$vref_0
  let clamp_low_margin_mv = 1000*($vrefv_0 - $vref_0) - clamp_low_mv
  print clamp_low_mv
  print clamp_low_margin_mv
end

setplot $window
if j_high lt 1 | j_high ge n
  echo "margins: the clamp shows no top edge within the sweep"
else
  let inner = sweep[j_high-1]
  let outer = sweep[j_high]
  set inner = "$&inner"
  set outer = "$&outer"
  repeat 8
    let mid = ($outer + $inner)/2
    set mid = "$&mid"
    alter vhold dc = $mid
    op
    if -i(vhold) - $level ge $ith
      set outer = $mid
    else
      set inner = $mid
    end
  end
  let clamp_high_mv        = 500*($outer + $inner) - 1000*$vref_0
  let clamp_high_margin_mv = clamp_high_mv - 1000*($vrefv_0 - $vref_0)
  print clamp_high_mv
  print clamp_high_margin_mv
end
.endc
.end
