* ============================================================================
* startup_known.spice    output on a known piecewise-linear path
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS VSS EN
vpath VOUT VSS pwl(0 0 6u 1.2 15u 1.452 30u 1.36 50u 1.404 2m 1.404)
rib   IBIAS VSS 100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
