husreg power-down and wake-up testbench
* ============================================================================
* enable.spice    output and input current through EN events
* ============================================================================
.include spice/husreg.spice

* EN starts at en_start (0 or 1) and changes at the event with a 10 ns edge.
* A positive en_low_us returns EN after that many microseconds.
.param iload     = 0
.param en_start  = 1
.param en_low_us = 0

* ---------------------------------------------------------------- timing
.param t_event = 10u
.param t_edge  = 10n
.param t_stop  = 220u
.param t_back  = {t_event + max(en_low_us*1u, 2*t_edge)}

* ---------------------------------------------------------------- sources
* vpin carries husreg's VIN pin alone and vibias its IBIAS pin, each
* positive into husreg.
vin    vin    0      {vdd}
vpin   vin    vinpin 0
vrefs  vrefs  0      0.7
rref   vrefs  vref   10k
ibias  vin    ibias  5u
rbias  vin    ibias  10meg
vibias ibias  ibpin  0
ven    en     0      pwl(0 {vdd*en_start} {t_event} {vdd*en_start}
+                        {t_event+t_edge} {vdd*(1-en_start)}
+                        {t_back} {vdd*(1-en_start)}
+                        {t_back+t_edge} {en_low_us > 0 ? vdd*en_start : vdd*(1-en_start)})
vevent event  0      {t_event}
vback  back   0      {t_back}
vtstop tstop  0      {t_stop}
vlow   low    0      {en_low_us}

* ---------------------------------------------------------------- load
rload  vout   0      {1.4/max(iload,1e-12)}
cload  vout   0      100p

xdut   vinpin vout vref ibpin 0 en  husreg

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vout) i(vpin) i(vibias)

* Gear integration: the trapezoidal rule rings on the switch drivers'
* nanosecond edges and shows tens of microamperes at the pin that no
* charge carries.
option method=gear
let t0    = @vevent[dc]
let tstop = @vtstop[dc]
tran 10n $&tstop 0 50n

* ---------------------------------------------------------------- extremes
* Judged from the event on; the late window is the last 50 us.
let tlate = tstop - 50u
let t200  = t0 + 200u
meas tran vout_high  max v(vout)  from=$&t0 to=$&tstop
meas tran late_high  max v(vout)  from=$&tlate to=$&tstop
meas tran late_low   min v(vout)  from=$&tlate to=$&tstop
meas tran vout_end   avg v(vout)  from=$&tlate to=$&tstop
meas tran vout_200us find v(vout) at=$&t200
meas tran iin_least  min i(vpin)   from=$&t0 to=$&tstop
meas tran iin_late   avg i(vpin)   from=$&tlate to=$&tstop
meas tran ibias_late avg i(vibias) from=$&tlate to=$&tstop
let high_mv       = 1000*vout_high
let late_range_mv = 1000*(late_high-late_low)
let end_mv        = 1000*vout_end
let off_200us_mv  = 1000*vout_200us
let iin_min_ua    = 1e6*iin_least
let iin_ua        = 1e6*iin_late
let ibias_ua      = 1e6*ibias_late

* ---------------------------------------------------------------- settling
* Time from the last EN edge to the last exit from 1.400 V +- 15 mV. An
* output still outside at the end counts the whole run.
let tb   = @vback[dc]
let t    = time
let vo   = v(vout)
let n    = length(vo)
let idx  = vector(n)
let out  = (abs(vo-1.4) gt 0.015)*(t ge t0)
let last = vecmax(out*idx)
if vecmax(out) eq 0
  let t_in = t0
else
  if last eq n-1
    let t_in = tstop
  else
    let k    = last
    let edge = 1.385
    if vo[k] > 1.4
      let edge = 1.415
    end
    let t_in = t[k] + (edge-vo[k])*(t[k+1]-t[k])/(vo[k+1]-vo[k])
  end
end
let t_ref = t0
if @vlow[dc] > 0
  let t_ref = tb
end
let settle_us = 1e6*(t_in-t_ref)

print high_mv
print late_range_mv
print end_mv
print off_200us_mv
print iin_min_ua
print iin_ua
print ibias_ua
print settle_us
.endc
.end
