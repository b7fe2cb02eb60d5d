* ============================================================================
* psrr_falling.spice    input feedthrough with one pole below the band
* ============================================================================
.param psrr_gain = 0.1
.param psrr_fp   = 3

.subckt husreg VIN VOUT VREF IBIAS VSS EN
gdrive  VSS   lag  VIN VSS 1
rlag    lag   VSS  1
clag    lag   VSS  {1/(2*3.141592653589793*psrr_fp)}
bout    VOUT  VSS  v = 1.4 + psrr_gain*v(lag,VSS)
rib     IBIAS VSS  100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
