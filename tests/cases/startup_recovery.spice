* ============================================================================
* startup_recovery.spice    known path out of dropout at 1.3 V
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS VSS EN
vpath VOUT VSS pwl(0 1.25 2u 1.39 2.5u 1.462 9u 1.388 14u 1.402 2m 1.402)
rib   IBIAS VSS 100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
