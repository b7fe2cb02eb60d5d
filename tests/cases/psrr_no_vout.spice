* ============================================================================
* psrr_no_vout.spice    a regulator that never drives its output
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS VSS EN
rin     VIN   VSS   1k
rib     IBIAS VSS   100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
