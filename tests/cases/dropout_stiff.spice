* ============================================================================
* dropout_stiff.spice    output held whatever the input
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS VSS EN
vhold   VOUT  VSS   1.25
rib     IBIAS VSS   100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
