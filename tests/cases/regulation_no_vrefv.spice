* ============================================================================
* regulation_no_vrefv.spice    output source with no VREFV net
* ============================================================================
.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
esrc    src   VSS   VREF VSS 2
rout    src   VOUT  0.1
rtop    VOUT  VFB   10k
rbot    VFB   VSS   10k
rib     IBIAS VSS   100k
.ends husreg_open

.subckt husreg VIN VOUT VREF IBIAS VSS EN
xcore VIN VOUT VREF IBIAS VSS vfb vfb gate gate VOUT husreg_open
.ends husreg
