* ============================================================================
* psrr_peak.spice    input feedthrough through a resonance
* ============================================================================
.param psrr_gain = 1e-4
.param psrr_f0   = 210.135777
.param psrr_q    = 10

* The input's current into a parallel RLC of 1 ohm gives a band-pass of unit
* peak. psrr_f0 lies midway between two points of the 200 a decade sweep.
.subckt husreg VIN VOUT VREF IBIAS VSS EN
gdrive  VSS   tank VIN VSS 1
rtank   tank  VSS  1
ltank   tank  VSS  {1/(2*3.141592653589793*psrr_f0*psrr_q)}
ctank   tank  VSS  {psrr_q/(2*3.141592653589793*psrr_f0)}
bout    VOUT  VSS  v = 1.4 + psrr_gain*v(tank,VSS)
rib     IBIAS VSS  100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
