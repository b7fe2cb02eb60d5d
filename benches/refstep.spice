husreg reference step testbench
* ============================================================================
* refstep.spice    output overshoot for a 10 mV reference step
* ============================================================================
.include spice/husreg.spice

* ---------------------------------------------------------------- sources
* The step starts at 20 us, from the operating point, with a 1 us edge.
vin    vin    0      {vdd}
vrefs  vrefs  0      pwl(0 0.7 20u 0.7 21u 0.71)
rref   vrefs  vref   10k
ibias  vin    ibias  5u
rbias  vin    ibias  10meg

* ---------------------------------------------------------------- load
rload  vout   0      {1.4/max(iload,1e-12)}
cload  vout   0      100p

xdut   vin vout vref ibias 0 vin  husreg

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vout)
tran 0.1u 220u 0 0.1u

meas tran vout_initial avg v(vout) from=10u  to=20u
meas tran vout_final   avg v(vout) from=210u to=220u
meas tran vout_peak    max v(vout) from=20u  to=220u
let overshoot_pct = 100*(vout_peak-vout_final)/(vout_final-vout_initial)
print overshoot_pct
.endc
.end
