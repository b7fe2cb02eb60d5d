husreg EN input testbench
* ============================================================================
* en_input.spice    EN thresholds and hysteresis
* ============================================================================
.include spice/husreg.spice

* ---------------------------------------------------------------- timing
* EN ramps from VSS to VIN and back at 50 mV/us or less, slow against the
* input stage's few nanoseconds.
.param t_ramp = 40u
.param t_top  = 10u
.param t_stop = {2*t_ramp + t_top + 10u}

* ---------------------------------------------------------------- sources
vin    vin    0      {vdd}
vrefs  vrefs  0      0.7
rref   vrefs  vref   10k
ibias  vin    ibias  5u
rbias  vin    ibias  10meg
ven    en     0      pwl(0 0 5u 0 {5u+t_ramp} {vdd} {5u+t_ramp+t_top} {vdd}
+                        {5u+2*t_ramp+t_top} 0)
vtstop tstop  0      {t_stop}

* ---------------------------------------------------------------- load
cload  vout   0      100p

xdut   vin vout vref ibias 0 en  husreg

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(en) v(vin) v(xdut.xcore.xmode.on)
let tstop = @vtstop[dc]
tran 10n $&tstop 0 20n

* ---------------------------------------------------------------- thresholds
* EN where the buffered enable crosses half of VIN, once each way.
let half = v(vin)[0]/2
meas tran t_rise when v(xdut.xcore.xmode.on)=$&half rise=1
meas tran t_fall when v(xdut.xcore.xmode.on)=$&half fall=1
meas tran en_at_rise find v(en) at=$&t_rise
meas tran en_at_fall find v(en) at=$&t_fall
let rise_v        = en_at_rise
let fall_v        = en_at_fall
let hysteresis_mv = 1000*(en_at_rise-en_at_fall)

print rise_v
print fall_v
print hysteresis_mv
.endc
.end
