* husreg_ca block testbench
* ============================================================================
* husreg_ca_tb.spice    correction amplifier figures, one corner
* ============================================================================

.include husreg_bias.spice
.include husreg_ca.spice

* supply and bias
vin     vin     0       {vdd}
iref    vin     ibias   5u
rref    vin     ibias   10meg
xbias   vin 0 ibias pbias ncas pcas husreg_bias

* amplifier under test
vsupply vin     vca     0
xca     vca 0 inp inn out pbias ibias ncas pcas vca husreg_ca
cwire   out     0       30f

* reference behind its source resistance
vref    ref     0       0.7
rsrc    ref     inp     10k

* main loop and divider as a unity follower
* The AC break is a series voltage source into the follower's ideal input,
* so it loads nothing and the ratio is the exact return ratio.
vbreak  sense   out     dc 0 ac 1
efollow fbe     0       sense 0 1
vforce  fbs     fbe     0
rdiv    fbs     inn     11.5k

.control
optran 1 1 1 0 0 0
set num_threads=1

* closed loop
op
let offset_mv  = 1000*(v(inn) - v(inp))
let supply_ua  = 1e6*i(vsupply)
let vrefv      = v(out)
echo "vrefv_v = $&vrefv"
echo "offset_mv = $&offset_mv"
echo "supply_ua = $&supply_ua"

* loop gain
ac dec 20 1m 100meg
let loop     = -v(out)/v(sense)
let loop_db  = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1m
meas ac crossover_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let pm = 180 + phase_deg
echo "dc_gain_db = $&dc_gain_db"
echo "crossover_hz = $&crossover_hz"
echo "phase_margin_deg = $&pm"

* clamp limits with the loop opened and INN forced
alter efollow gain=0
alter vforce dc=0
op
let clamp_high_mv = 1000*(v(out) - v(inp))
echo "clamp_high_mv = $&clamp_high_mv"
alter vforce dc=1.4
op
let clamp_low_mv = 1000*(v(out) - v(inp))
echo "clamp_low_mv = $&clamp_low_mv"
.endc
