* ============================================================================
* line_curved.spice    output with a parabolic input dependence
* ============================================================================
.param line_gain = 0.1
.param line_peak = 1.7

.subckt husreg VIN VOUT VREF IBIAS VSS EN
bout    VOUT  VSS   v = 1.4 - line_gain*(v(VIN,VSS)-line_peak)**2
rib     IBIAS VSS   100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
