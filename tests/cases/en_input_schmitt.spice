* ============================================================================
* en_input_schmitt.spice    EN input as a switch with hysteresis
* ============================================================================
.param en_rise = 0.9
.param en_fall = 0.65

.subckt husreg VIN VOUT VREF IBIAS VSS EN
xcore VIN VOUT VREF IBIAS VSS EN vfb vfb gate gate VOUT husreg_open
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
xmode VIN VSS EN VOUT GATE IBIAS pbias VREF vrefv run hold husreg_mode
rout  VOUT  VSS 1meg
rib   IBIAS VSS 100k
.ends husreg_open

.subckt husreg_mode VIN VSS EN VOUT GATE IBIAS PBIAS VREF VREFV RUN HOLD
son   VIN on  EN VSS  schmitt
roff  on  VSS 1meg
.model schmitt sw vt={(en_rise+en_fall)/2} vh={(en_rise-en_fall)/2} ron=1 roff=1e12
.ends husreg_mode
