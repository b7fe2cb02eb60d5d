husreg load step testbench
* ============================================================================
* loadstep.spice    output undershoot for a 2 mA to 20 mA load step
* ============================================================================
.include spice/husreg.spice

* ---------------------------------------------------------------- sources
vin    vin    0      {vdd}
vrefs  vrefs  0      0.7
rref   vrefs  vref   10k
ibias  vin    ibias  5u
rbias  vin    ibias  10meg

* ---------------------------------------------------------------- load
* 2 mA in the resistor; 18 mA more from 20 us, with 1 us edges, until 60 us.
rload  vout   0      700
cload  vout   0      100p
istep  vout   0      pwl(0 0 20u 0 21u 18m 60u 18m 61u 0)

xdut   vin vout vref ibias 0 vin  husreg

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vout)
tran 5n 100u 0 20n

meas tran vout_light avg v(vout) from=10u to=20u
meas tran vout_low   min v(vout) from=20u to=60u
meas tran vout_high  max v(vout) from=60u to=100u
let undershoot_mv = 1000*(vout_light-vout_low)
let overshoot_mv  = 1000*(vout_high-vout_light)
print undershoot_mv
print overshoot_mv
.endc
.end
