* ============================================================================
* margins_no_vrefv.spice    known regulator whose VREFV net has another name
* ============================================================================
.param mg_gp      = 0.1
.param mg_vt      = 0.9
.param mg_gain    = 1e5
.param mg_rest    = 0.5
.param mg_eos     = -2m
.param mg_gm      = 1m
.param mg_vos     = 3m
.param mg_i0      = 1n
.param mg_v0      = 0.45
.param mg_slope   = 40m
.param mg_gc      = 2u
.param mg_high    = 15m
.param mg_low     = 40m

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
* pass device and divider
bpass   VIN   VOUT  I = {mg_gp}*(V(VIN) - V(GATE) - {mg_vt})
rtop    VOUT  VFB   10k
rbot    VFB   VSS   10k
rib     IBIAS VSS   100k

* error amplifier, with an output resistance so that a probe can force OUT
bea     ea    VSS   V = {mg_rest} + {mg_gain}*(V(VFBEA) - V(vcorrect) - {mg_eos})
rea     ea    GATEEA 1meg

* correction amplifier as a current into VREFV
bca     VSS   vcorrect I = {mg_gm}*(V(VREF) + {mg_vos} - V(VFB))

* detector, exponential in the gate
bdet    vcorrect VSS   I = {mg_i0}*exp(({mg_v0} - V(GATEEA))/{mg_slope})

* window clamp, linear beyond both edges
bclamp  vcorrect VSS   I = {mg_gc}*(max(V(vcorrect) - V(VREF) - {mg_high}, 0) - max(V(VREF) - {mg_low} - V(vcorrect), 0))
.ends husreg_open

.subckt husreg VIN VOUT VREF IBIAS VSS EN
xcore VIN VOUT VREF IBIAS VSS vfb vfb gate gate VOUT husreg_open
.ends husreg
