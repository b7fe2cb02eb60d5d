* ============================================================================
* en_input_stuck.spice    EN input whose output never switches
* ============================================================================
.subckt husreg VIN VOUT VREF IBIAS VSS EN
xcore VIN VOUT VREF IBIAS VSS EN vfb vfb gate gate VOUT husreg_open
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
xmode VIN VSS EN VOUT GATE IBIAS pbias VREF vrefv run hold husreg_mode
rout  VOUT  VSS 1meg
rib   IBIAS VSS 100k
.ends husreg_open

.subckt husreg_mode VIN VSS EN VOUT GATE IBIAS PBIAS VREF VREFV RUN HOLD
ron   on  VSS 1meg
.ends husreg_mode
