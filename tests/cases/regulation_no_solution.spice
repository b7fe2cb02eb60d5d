* ============================================================================
* regulation_no_solution.spice    feedback node with no DC solution
* ============================================================================
* The current into node stuck always exceeds what its resistor returns, so
* Newton has no root to find, while a transient settles to some value.
.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
rstuck  stuck VSS   1k
cstuck  stuck VSS   1p
bstuck  VSS   stuck i = v(stuck,VSS)/1k + 1m*exp(-v(stuck,VSS)**2)
eout    VOUT  VSS   stuck VSS 1
rtop    VOUT  VFB   10k
rbot    VFB   VSS   10k
rib     IBIAS VSS   100k
.ends husreg_open

.subckt husreg VIN VOUT VREF IBIAS VSS EN
xcore VIN VOUT VREF IBIAS VSS vfb vfb gate gate VOUT husreg_open
.ends husreg
