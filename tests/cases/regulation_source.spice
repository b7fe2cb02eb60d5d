* ============================================================================
* regulation_source.spice    output source with a series resistance
* ============================================================================
.param reg_offset = 3m
.param reg_rout   = 0.1
.param reg_rhalf  = 10k
.param reg_vrefv  = -1.7m

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
esrc    src   VSS   VREF VSS 2
voff    set   src   {reg_offset}
rout    set   VOUT  {reg_rout}
rtop    VOUT  VFB   {reg_rhalf}
rbot    VFB   VSS   {reg_rhalf}
rib     IBIAS VSS   100k
vvrefv  vrefv VREF  {reg_vrefv}
.ends husreg_open

.subckt husreg VIN VOUT VREF IBIAS VSS EN
xcore VIN VOUT VREF IBIAS VSS vfb vfb gate gate VOUT husreg_open
.ends husreg
