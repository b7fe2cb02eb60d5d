husreg start-up testbench
* ============================================================================
* startup.spice    output during and after the input ramp
* ============================================================================
.include spice/husreg.spice

* Rows without a ramp of their own take the fast one, from zero.
.param ramp_us   = 10
.param vin_start = 0

* ---------------------------------------------------------------- sources
* VIN ramps at vdd per ramp_us from vin_start. From zero, VREF and IBIAS are
* complete when VIN passes 1.0 V; from 1.0 V or above they are complete at
* once, and the run starts from the operating point in dropout.
.param t_ramp = {ramp_us*1u*(1-vin_start/vdd)}
.param t_ref  = {max(ramp_us*1u*(1-vin_start)/vdd, 1n)}
vin    vin    0      pwl(0 {vin_start} {t_ramp} {vdd})
vrefs  vrefs  0      pwl(0 {0.7*min(vin_start,1)} {t_ref} 0.7)
rref   vrefs  vref   10k
ibias  vin    ibias  pwl(0 {5u*min(vin_start,1)} {t_ref} 5u)
rbias  vin    ibias  10meg
vramp  ramp   0      {t_ramp}
vstart start  0      {vin_start}

* ---------------------------------------------------------------- load
rload  vout   0      {1.4/max(iload,1e-12)}
cload  vout   0      100p

xdut   vin vout vref ibias 0 vin  husreg

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vout)

* ---------------------------------------------------------------- transient
* From zero the run starts from the all-zero state, because every source is
* zero at t = 0 and the fallback to a transient operating point is off.
let tramp = @vramp[dc]
let tstop = tramp + 500u
let tmax  = tstop/5000
if @vstart[dc] eq 0
  tran $&tmax $&tstop 0 $&tmax uic
else
  tran $&tmax $&tstop 0 $&tmax
end

let tavg  = tstop - 20u
meas tran vout_last avg v(vout) from=$&tavg to=$&tstop
let vout_mv = 1000*vout_last
let peak_mv = 1000*vecmax(v(vout))

* ---------------------------------------------------------------- settling
* The last sample outside 1.400 V +- 15 mV is followed to the band edge.
* An output that is still outside at the end counts the whole run.
let t    = time
let vo   = v(vout)
let n    = length(vo)
let idx  = vector(n)
let out  = abs(vo-1.4) gt 0.015
let last = vecmax(out*idx)
if vecmax(out) eq 0
  let t_in = 0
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
let settle_us = 1e6*(t_in-tramp)
if settle_us < 0
  let settle_us = 0
end

print vout_mv
print peak_mv
print settle_us
.endc
.end
