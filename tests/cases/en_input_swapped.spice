* ============================================================================
* en_input_swapped.spice    EN input whose thresholds are swapped
* ============================================================================
.param en_rise = 0.65
.param en_fall = 0.9

.subckt husreg VIN VOUT VREF IBIAS VSS EN
xcore VIN VOUT VREF IBIAS VSS EN vfb vfb gate gate VOUT husreg_open
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
xmode VIN VSS EN VOUT GATE IBIAS pbias VREF vrefv run hold husreg_mode
rout  VOUT  VSS 1meg
rib   IBIAS VSS 100k
.ends husreg_open

* A switch cannot hold negative hysteresis, so the threshold follows the
* direction of EN, across a 20 mV linear step.
.subckt husreg_mode VIN VSS EN VOUT GATE IBIAS PBIAS VREF VREFV RUN HOLD
bon   on  VSS v = v(VIN) * min(max((v(EN) - (ddt(v(EN)) > 0 ? en_rise : en_fall)) / 0.02 + 0.5, 0), 1)
.ends husreg_mode
