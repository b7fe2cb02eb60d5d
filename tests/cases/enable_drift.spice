* ============================================================================
* enable_drift.spice    wake-up that drifts out of the band again
* ============================================================================
.param en_rbias = 100k
.param en_ron   = 10

.subckt husreg VIN VOUT VREF IBIAS VSS EN
vpath VOUT  VSS pwl(0 0 10.2u 0 11.4u 1.37 13u 1.402 60u 1.405 150u 1.409 200u 1.4135 212u 1.4162 230u 1.4175)
ipin  VIN   VSS pwl(0 1n 10.2u 1n 11u 0.9m 14u 25u 100u 23.5u 230u 26.1u)
rib   IBIAS VSS {en_rbias}
soff  IBIAS VSS VIN EN  ibias_off
.model ibias_off sw vt=0.5 vh=0 ron={en_ron} roff=1e12
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
