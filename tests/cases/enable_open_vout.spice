* ============================================================================
* enable_open_vout.spice    a regulator that never drives VOUT
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS VSS EN
ipin  VIN   VSS 20u
rib   IBIAS VSS 100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
