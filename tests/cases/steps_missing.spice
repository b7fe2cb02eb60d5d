* ============================================================================
* steps_missing.spice    no regulator subcircuit at all
* ============================================================================
.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
