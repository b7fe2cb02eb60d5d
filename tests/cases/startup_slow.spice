* ============================================================================
* startup_slow.spice    output that leaves the band late in a slow ramp
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS VSS EN
vpath VOUT VSS pwl(0 0 500u 1.39 1200u 1.42 1300u 1.41 2m 1.41)
rib   IBIAS VSS 100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
