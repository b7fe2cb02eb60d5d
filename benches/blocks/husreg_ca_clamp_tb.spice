husreg_ca clamp testbench
* ============================================================================
* husreg_ca_clamp_tb.spice    clamp window against VIN, INN forced
* ============================================================================

.include husreg_bias.spice
.include husreg_ca.spice

* supply and bias
vin     vin     0       {vdd}
iref    vin     ibias   5u
rref    vin     ibias   10meg
xbias   vin 0 ibias pbias ncas pcas husreg_bias

* amplifier under test, loop open
vsupply vin     vca     0
xca     vca 0 inp inn out pbias ibias ncas pcas vca husreg_ca
cwire   out     0       30f
vref    ref     0       0.7
rsrc    ref     inp     10k
vinn    inn     0       0

.control
optran 1 1 1 0 0 0
set num_threads=1

* VIN from 1.95 V down, 86 points; index 35, 50, 65, 75 are 1.6, 1.45, 1.3, 1.2 V
foreach level 0 0.5 0.65 1.4
  alter vinn dc=$level
  dc vin 1.95 1.1 -0.01
  let window   = 1000*(v(out) - v(inp))
  let span     = window[0,75]
  let low_end  = vecmin(span)
  let high_end = vecmax(span)
  let supply   = 1e6*i(vsupply)
  let at_1v2   = window[75]
  let at_1v3   = window[65]
  let at_1v45  = window[50]
  let at_1v6   = window[35]
  let at_1v95  = window[0]
  let cur_1v6  = supply[35]
  let cur_1v2  = supply[75]
  let pb_1v2   = v(pbias)[75]
  let nc_1v2   = v(ncas)[75]
  echo "inn=$level at_1v2=$&at_1v2 at_1v3=$&at_1v3 at_1v45=$&at_1v45 at_1v6=$&at_1v6 at_1v95=$&at_1v95 min=$&low_end max=$&high_end supply_1v6=$&cur_1v6 supply_1v2=$&cur_1v2 pbias_1v2=$&pb_1v2 ncas_1v2=$&nc_1v2"
end
.endc
