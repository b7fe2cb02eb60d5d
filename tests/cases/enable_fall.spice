* ============================================================================
* enable_fall.spice    power-down with a reverse pin current
* ============================================================================
.param en_rbias = 100k
.param en_ron   = 10

* VOUT kicks up and the pin current turns negative for a moment as EN falls.
.subckt husreg VIN VOUT VREF IBIAS VSS EN
vpath VOUT  VSS pwl(0 1.4001 10u 1.4001 10.06u 1.4034 10.3u 1.3995 11u 1.25 14u 0.82 25u 0.31 50u 0.06 100u 9m 150u 3.5m 230u 1.5m)
ipin  VIN   VSS pwl(0 20.6u 10u 20.6u 10.02u -38u 10.4u 0.9u 20u 0.18u 230u 0.18u)
rib   IBIAS VSS {en_rbias}
soff  IBIAS VSS VIN EN  ibias_off
.model ibias_off sw vt=0.5 vh=0 ron={en_ron} roff=1e12
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
