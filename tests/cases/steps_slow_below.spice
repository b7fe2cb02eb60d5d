* ============================================================================
* steps_slow_below.spice    slow settling from below the band
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS VSS EN
vpath VOUT VSS pwl(0 1.3998 20u 1.3998 20.5u 1.4046 21.5u 1.343 25u 1.352 262u 1.3962 276u 1.3991 288u 1.3971 301u 1.4008 314u 1.3986 320u 1.3995)
rib   IBIAS VSS 100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
