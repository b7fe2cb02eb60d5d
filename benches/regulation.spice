husreg regulation testbench
* ============================================================================
* regulation.spice    output voltage, feedback and VREFV errors at DC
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
* The open top level is used with both pairs joined, so VFB is a top net.
xdut   vin vout vref ibias 0 vin vfb vfb gate gate vout  husreg_open

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vout) v(vfb) v(vref) v(xdut.vrefv)
op

let vout_mv        = 1000*v(vout)
let vfb_error_mv   = 1000*(v(vfb)-v(vref))
let vrefv_error_mv = 1000*(v(xdut.vrefv)-v(vref))
print vout_mv
print vfb_error_mv
print vrefv_error_mv
.endc
.end
