* ============================================================================
* loadstep_known.spice    output on a known path through a load step
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS VSS EN
vpath VOUT VSS pwl(0 1.402 20u 1.402 21.5u 1.35 25u 1.37 27u 1.361 40u 1.401 60u 1.401 61.2u 1.43 70u 1.402 100u 1.402)
rib   IBIAS VSS 100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
