* ============================================================================
* steps_peak_first.spice    the higher peak, then the deeper dip
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS VSS EN
vpath VOUT VSS pwl(0 1.4012 20u 1.3992 21.3u 1.455 23.5u 1.441 25.5u 1.462 30u 1.4 33u 1.362 37u 1.378 41u 1.371 180u 1.395 230u 1.3975 262u 1.396 268u 1.402 269.5u 1.4 278u 1.4011 289u 1.3989 301u 1.4014 312u 1.3994 320u 1.4003)
rib   IBIAS VSS 100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
