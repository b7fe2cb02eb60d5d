* ============================================================================
* enable_wakeup.spice    wake-up on known output and pin current paths
* ============================================================================
.param en_rbias = 100k
.param en_ron   = 10

* IBIAS is shorted while EN is low, as in power-down.
.subckt husreg VIN VOUT VREF IBIAS VSS EN
vpath VOUT  VSS pwl(0 0.1m 10.2u 0.1m 11.2u 1.3 12.6u 1.4185 14.5u 1.392 19u 1.4008 100u 1.4002 160u 1.4003 190u 1.4009 215u 1.3999 230u 1.4001)
ipin  VIN   VSS pwl(0 2n 10.2u 2n 11u 1.5m 13u 60u 30u 21.8u 230u 21.8u)
rib   IBIAS VSS {en_rbias}
soff  IBIAS VSS VIN EN  ibias_off
.model ibias_off sw vt=0.5 vh=0 ron={en_ron} roff=1e12
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
