* ============================================================================
* steps_dip_first.spice    the deeper dip, then the higher peak
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS VSS EN
vpath VOUT VSS pwl(0 1.399 20u 1.401 21.4u 1.360 23.5u 1.378 25.5u 1.352 29u 1.4 32u 1.431 36u 1.419 39u 1.424 120u 1.405 200u 1.401 250u 1.4028 268u 1.3985 270u 1.4 276u 1.4012 286u 1.3996 297u 1.4009 309u 1.3993 320u 1.4004)
rib   IBIAS VSS 100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
