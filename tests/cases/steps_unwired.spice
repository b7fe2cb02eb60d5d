* ============================================================================
* steps_unwired.spice    a regulator with a port missing
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS EN
vpath VOUT 0 1.4
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
