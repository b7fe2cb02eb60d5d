* ============================================================================
* steps_quiet.spice    output that stays inside the band, late extremes
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS VSS EN
vpath VOUT VSS pwl(0 1.4006 20u 1.4006 21u 1.3912 24u 1.4098 27u 1.3968 30u 1.4042 80u 1.4002 150u 1.3872 175u 1.4131 220u 1.4003 270u 1.4 285u 1.4007 300u 1.3997 320u 1.4001)
rib   IBIAS VSS 100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
