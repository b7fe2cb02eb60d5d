husreg load and line step testbench
* ============================================================================
* steps.spice    output through load and line steps with 1 us edges
* ============================================================================
.include spice/husreg.spice

* Static load in the resistor. A positive istep adds a load of istep at the
* event, a negative one releases a load of -istep. vstep moves the input.
.param iload = 0
.param istep = 0
.param vstep = 0

* ---------------------------------------------------------------- timing
.param t_event = 20u
.param t_edge  = 1u
.param t_stop  = 320u

* ---------------------------------------------------------------- sources
vin    vin    0      pwl(0 {vdd} {t_event} {vdd} {t_event+t_edge} {vdd+vstep})
vrefs  vrefs  0      0.7
rref   vrefs  vref   10k
ibias  vin    ibias  5u
rbias  vin    ibias  10meg
vevent event  0      {t_event}
vtstop tstop  0      {t_stop}

* ---------------------------------------------------------------- load
rload  vout   0      {1.4/max(iload,1e-12)}
cload  vout   0      100p
istep  vout   0      pwl(0 {max(-istep,0)} {t_event} {max(-istep,0)} {t_event+t_edge} {max(istep,0)})

xdut   vin vout vref ibias 0 vin  husreg

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vout)

let t0    = @vevent[dc]
let tstop = @vtstop[dc]
tran 10n $&tstop 0 50n

* ---------------------------------------------------------------- extremes
* The late window is the last 50 us, which a limit cycle cannot pass quietly.
let tlate = tstop - 50u
meas tran vout_before avg v(vout) from=10u to=$&t0
meas tran vout_high   max v(vout) from=$&t0 to=$&tstop
meas tran vout_low    min v(vout) from=$&t0 to=$&tstop
meas tran late_high   max v(vout) from=$&tlate to=$&tstop
meas tran late_low    min v(vout) from=$&tlate to=$&tstop
let before_mv     = 1000*vout_before
let high_mv       = 1000*vout_high
let low_mv        = 1000*vout_low
let late_range_mv = 1000*(late_high-late_low)

* ---------------------------------------------------------------- settling
* Time from the event to the last exit from 1.400 V +- 15 mV. An output still
* outside at the end counts the whole run.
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
let settle_us = 1e6*(t_in-t0)

print before_mv
print high_mv
print low_mv
print settle_us
print late_range_mv
.endc
.end
