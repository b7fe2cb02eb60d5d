husreg quiescent current testbench
* ============================================================================
* quiescent.spice    input current at no load
* ============================================================================
.include spice/husreg.spice

* ---------------------------------------------------------------- sources
vin    vin    0      {vdd}
vrefs  vrefs  0      0.7
rref   vrefs  vref   10k
ibias  vin    ibias  5u
rbias  vin    ibias  10meg

* ---------------------------------------------------------------- load
cload  vout   0      100p

xdut   vin vout vref ibias 0 vin  husreg

.control
optran 1 1 1 0 0 0
set num_threads=1
save i(vin)
tran 0.1u 100u

* The source's branch current flows into its positive node, so a drawn
* current is negative.
meas tran iin_avg avg i(vin) from=80u to=100u
let iq_ua = -1e6*iin_avg
print iq_ua
.endc
.end
