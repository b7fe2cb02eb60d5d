* ============================================================================
* refstep_damped.spice    second-order response with 0.4% overshoot
* ============================================================================
.param step_zeta = 0.87
.param step_fn   = 20k

* Series RLC of natural frequency step_fn and damping step_zeta, 1 mH.
.subckt husreg VIN VOUT VREF IBIAS VSS EN
edrive  drive VSS  VREF  VSS 2
rdamp   drive mid  {4*3.141592653589793*step_zeta*step_fn*1m}
lpath   mid   top  1m
cpath   top   VSS  {1/(4*9.869604401089358*step_fn*step_fn*1m)}
eout    VOUT  VSS  top   VSS 1
rib     IBIAS VSS  100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
