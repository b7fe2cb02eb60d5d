* ============================================================================
* steps_limit_cycle.spice    output that rings for the whole run
* ============================================================================
.param cycle_offset    = 1.4
.param cycle_amplitude = 50m
.param cycle_freq      = 45k

.subckt husreg VIN VOUT VREF IBIAS VSS EN
vpath VOUT VSS sin({cycle_offset} {cycle_amplitude} {cycle_freq})
rib   IBIAS VSS 100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
