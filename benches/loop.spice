husreg loop gain testbench
* ============================================================================
* loop.spice    main-loop and gate-break margins by Tian's method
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

* ---------------------------------------------------------------- breaks
* Each probe is a zero-volt source from the driver side to the forward side
* and a current source into the forward side. An idle probe joins its pair.
xdut   vin vout vref ibias 0 vin vfb vfbea gate gateea sense  husreg_open
vzm    vfbea  vfb     dc 0 ac 0
izm    0      vfbea   dc 0 ac 0
vzg    gate   gateea  dc 0 ac 0
izg    0      gate    dc 0 ac 0

* The transient path's tap of VOUT is joined through rsj. For the runs with
* its coupling opened, rsj is raised to 1 Tohm, which still carries the DC
* level to the capacitor plates, and rsg grounds the tap through 1 F.
rsj    vout   sense   1m
csg    sense  sg      1
rsg    sg     0       1e12

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vfb) v(vfbea) v(gate) v(gateea) i(vzm) i(vzg)

* ---------------------------------------------------------------- breaks
* Both breaks with the path's coupling joined, then both with it opened.
foreach join joined open
  alter vzm acmag = 1
  ac dec 20 1 1g
  let tv = -v(vfb)/v(vfbea)
  set plot_v = $curplot

  alter vzm acmag = 0
  alter izm acmag = 1
  ac dec 20 1 1g
  let ti     = i(vzm)/(1-i(vzm))
  let tv     = {$plot_v}.tv
  let t_main = (tv*ti-1)/(tv+ti+2)
  set plot_main_$join = $curplot
  alter izm acmag = 0

  alter vzg acmag = 1
  ac dec 20 1 1g
  let tv = -v(gateea)/v(gate)
  set plot_v = $curplot

  alter vzg acmag = 0
  alter izg acmag = 1
  ac dec 20 1 1g
  let ti     = i(vzg)/(1-i(vzg))
  let tv     = {$plot_v}.tv
  let t_gate = (tv*ti-1)/(tv+ti+2)
  set plot_gate_$join = $curplot
  alter izg acmag = 0

  alter rsj = 1e12
  alter rsg = 1m
end
* The last plot holds the opened gate break, so it is copied before the
* joined one takes its name.
let t_mainopen = {$plot_main_open}.t_main
let t_gateopen = {$plot_gate_open}.t_gate
let t_main     = {$plot_main_joined}.t_main
let t_gate     = {$plot_gate_joined}.t_gate

* ---------------------------------------------------------------- margins
* The margin is 180 deg plus the phase at the crossing, taken as a lag of
* 0 to 360 deg. A lightly damped correction loop inside the main break can
* add a whole turn to the unwrapped phase before the crossing, which is why
* the phase is not referred to the lowest frequency. A loop whose phase lies
* beyond +-135 deg both at the lowest frequency and a decade below its
* crossing is of inverted polarity, so its margin is given a negative sign.
* Either point alone can mislead: a coupling zero puts a negative-feedback
* loop near +90 deg at the lowest frequency and a dominant pole below the
* sweep near -90 deg, a weak second path through the correction amplifier's
* integrator can turn it by 180 deg below a few hertz, and at no load the
* correction loop's doublet leaves the gate break near -140 deg a decade
* below its crossing.
let f   = real(frequency)
let n   = length(f)
let idx = vector(n-1)
foreach brk main gate mainopen gateopen
  let t     = t_$brk
  let mag_t = mag(t)
  let ph    = 180/pi*cph(t)

  let high  = mag_t ge 1
  let fall  = high[0,n-2]*(1-high[1,n-1])
  let first = vecmin(fall*idx + (1-fall)*n)
  let found_$brk = 0
  if first < n-1
    let k      = first
    let w      = ln(mag_t[k])/(ln(mag_t[k])-ln(mag_t[k+1]))
    let margin = 180 + ph[k] + w*(ph[k+1]-ph[k])
    let margin = margin - 360*floor((margin+180)/360)
    let fc     = f[k]*exp(w*ln(f[k+1]/f[k]))
    let below  = f lt fc/10
    let k10    = vecmax(below[0,n-2]*idx)
    let ph_low = ph[0] - 360*floor((ph[0]+180)/360)
    let ph_mid = ph[k10] - 360*floor((ph[k10]+180)/360)
    if abs(ph_low) > 135 and abs(ph_mid) > 135
      let margin = -abs(margin)
    end
    let fc_$brk    = fc
    let pm_$brk    = margin
    let found_$brk = 1
  else
    echo "loop: |T| at the $brk break never falls through 1"
  end
end

if found_main
  let pm_deg       = pm_main
  let crossover_hz = fc_main
  print pm_deg
  print crossover_hz
end
if found_gate
  let pm_gate_deg = pm_gate
  print pm_gate_deg
end
if found_mainopen
  let pm_open_deg       = pm_mainopen
  let crossover_open_hz = fc_mainopen
  print pm_open_deg
  print crossover_open_hz
end
if found_gateopen
  let pm_gate_open_deg = pm_gateopen
  print pm_gate_open_deg
end
.endc
.end
