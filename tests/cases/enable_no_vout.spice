* ============================================================================
* enable_no_vout.spice    a regulator without its VOUT port
* ============================================================================
.subckt husreg VIN VREF IBIAS VSS EN
ipin  VIN   VSS 20u
rib   IBIAS VSS 100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
