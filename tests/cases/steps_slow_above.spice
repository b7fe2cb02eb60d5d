* ============================================================================
* steps_slow_above.spice    slow settling from above the band
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS VSS EN
vpath VOUT VSS pwl(0 1.4003 20u 1.4003 20.6u 1.3968 21.5u 1.447 24u 1.439 262u 1.4045 275u 1.4021 290u 1.4034 305u 1.4009 320u 1.4016)
rib   IBIAS VSS 100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
