* ============================================================================
* dropout_8ohm.spice    pass resistance of 8 ohm
* ============================================================================
.param drop_ron = 8

* A resistive pass device with an ideal shunt clamp at 1.400 V.
.subckt husreg VIN VOUT VREF IBIAS VSS EN
rpass   VIN   VOUT  {drop_ron}
bclamp  VOUT  VSS   i = max(0, 100*(v(VOUT,VSS)-1.4))
rib     IBIAS VSS   100k
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
