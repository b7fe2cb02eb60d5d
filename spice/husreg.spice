* ============================================================================
* husreg.spice    husreg top level, hand-written
* ============================================================================

* ---------------------------------------------------------------- loops opened
* The main-loop and gate nets come out as port pairs so that a loop bench can
* break either one, and SENSE, the transient path's tap of VOUT, comes out so
* that its coupling can be opened. husreg below joins each pair and SENSE to
* VOUT.
.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
xbias  VIN VSS IBIAS pbias ncas pcas                     husreg_bias
xca    VIN VSS VREF VFB vrefv pbias IBIAS ncas pcas run  husreg_ca
xea    VIN VSS VFBEA vrefv GATEEA VOUT pbias run IBIAS SENSE hold  husreg_ea
xpass  VIN GATE VOUT                                     husreg_pass
xdiv   VOUT VFB VSS                                      husreg_div
xmode  VIN VSS EN VOUT GATE IBIAS pbias VREF vrefv run hold  husreg_mode

* wire loads between blocks, estimates until the top level is drawn
cwgate   GATE   VSS  150f
cwgatea  GATEEA VSS  50f
cwvout   VOUT   VSS  400f
cwvfb    VFB    VSS  30f
cwvfbea  VFBEA  VSS  10f
cwvrefv  vrefv  VSS  30f
cwvref   VREF   VSS  30f
cwpbias  pbias  VSS  40f
cwibias  IBIAS  VSS  40f
cwncas   ncas   VSS  20f
cwpcas   pcas   VSS  20f
cwrun    run    VSS  30f
.ends husreg_open

* ---------------------------------------------------------------- regulator
.subckt husreg VIN VOUT VREF IBIAS VSS EN
xcore VIN VOUT VREF IBIAS VSS EN vfb vfb gate gate VOUT husreg_open
.ends husreg

