* ============================================================================
* quiescent_resistor.spice    known resistive draw from the input
* ============================================================================
.param quiet_r = 18k

* IBIAS is sunk by 1 ohm, so its source current is 5 uA plus the 10 Mohm share.
.subckt husreg VIN VOUT VREF IBIAS VSS EN
rdraw   VIN   VSS   {quiet_r}
rib     IBIAS VSS   1
eout    VOUT  VSS   VREF VSS 2
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
