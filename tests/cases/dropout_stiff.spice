* ============================================================================
* dropout_stiff.spice    output held whatever the input
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS VSS
vhold   VOUT  VSS   1.25
rib     IBIAS VSS   100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
