* ============================================================================
* psrr_zero.spice    input feedthrough with one zero
* ============================================================================
.param psrr_gain = 3.1116e-3
.param psrr_fz   = 5543

* The inductor turns the input into its derivative, which sets the zero.
.subckt husreg VIN VOUT VREF IBIAS VSS EN
gdiff   VSS   slope VIN VSS 1
lslope  slope VSS   {1/(2*3.141592653589793*psrr_fz)}
bout    VOUT  VSS   v = 1.4 + psrr_gain*(v(VIN,VSS)+v(slope,VSS))
rib     IBIAS VSS   100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
