husreg start-up testbench
* ============================================================================
* startup.spice    output during and after the input ramp
* ============================================================================
.include spice/husreg.spice

* Rows without a ramp of their own take the fast one, from zero.
.param ramp_us   = 10
.param vin_start = 0

* A supply interruption: with off_us above zero the run starts regulating at
* vdd, the input falls to v_off (0 V unless set) in ramp_us at 10 us, stays
* there for off_us and returns in ramp_us. EN is tied to VIN, so husreg sees
* no EN edge.
.param off_us    = 0
.param v_off     = 0

* ---------------------------------------------------------------- sources
* Without an interruption VIN ramps at vdd per ramp_us from vin_start, and
* the points of the fall lie beyond the run. The run's reference time is the
* end of the last ramp up.
.param v_start = {vin_start}
.param t_off   = {off_us}
.param v_res   = {v_off}
.param restart = {t_off > 0 ? 1 : 0}
.param v_first = {restart ? vdd : v_start}
.param t_ramp  = {max(ramp_us*1u*(1-v_first/vdd), 1n)}
.param t_down  = {restart ? 10u : 1}
.param t_zero  = {t_down + ramp_us*1u}
.param t_up    = {t_zero + max(t_off, 1e-3)*1u}
.param t_back  = {t_up + ramp_us*1u}
.param v_low   = {restart ? v_res : vdd}
vin    vin    0      pwl(0 {v_first} {t_ramp} {vdd} {t_down} {vdd} {t_zero} {v_low}
+                        {t_up} {v_low} {t_back} {vdd})
* VREF and IBIAS follow the input up to 1.0 V and are complete above it, as
* from a reference on the same supply.
brefs  vrefs  0      v = 0.7*min(max(v(vin), 0), 1)
rref   vrefs  vref   10k
bbias  vin    ibias  i = 5u*min(max(v(vin), 0), 1)
rbias  vin    ibias  10meg
vramp  ramp   0      {restart ? t_back : t_ramp}
vstart start  0      {v_first}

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
