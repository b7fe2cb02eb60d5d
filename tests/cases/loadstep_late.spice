* ============================================================================
* loadstep_late.spice    the deeper dip comes second
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS VSS EN
vpath VOUT VSS pwl(0 1.398 20u 1.398 21.5u 1.37 25u 1.38 27u 1.318 40u 1.397 60u 1.397 61.2u 1.41 63u 1.405 66u 1.452 70u 1.398 100u 1.398)
rib   IBIAS VSS 100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
