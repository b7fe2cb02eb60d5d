husreg line regulation testbench
* ============================================================================
* line.spice    output change over the input range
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

xdut   vin vout vref ibias 0 vin  husreg

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vout)
dc vin 1.6 1.95 5m

let line_mv = 1000*(vecmax(v(vout))-vecmin(v(vout)))
print line_mv
.endc
.end
