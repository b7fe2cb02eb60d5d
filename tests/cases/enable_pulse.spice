* ============================================================================
* enable_pulse.spice    EN low for 30 us, slow ripple after the return
* ============================================================================
.param en_rbias = 100k
.param en_ron   = 10

.subckt husreg VIN VOUT VREF IBIAS VSS EN
vpath VOUT  VSS pwl(0 1.4002 10u 1.4002 10.05u 1.399 20u 0.7 40.2u 0.3 41.5u 1.36 42.6u 1.409 45u 1.3968 60u 1.4003 150u 1.4006 176u 1.3991 198u 1.4017 230u 1.4004)
ipin  VIN   VSS pwl(0 20.4u 10u 20.4u 10.3u 0.18u 40.2u 0.18u 41u 1.2m 43u 40u 60u 20.4u 230u 20.4u)
rib   IBIAS VSS {en_rbias}
soff  IBIAS VSS VIN EN  ibias_off
.model ibias_off sw vt=0.5 vh=0 ron={en_ron} roff=1e12
.ends husreg

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
.ends husreg_open
