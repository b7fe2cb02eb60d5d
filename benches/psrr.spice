husreg supply rejection testbench
* ============================================================================
* psrr.spice    rejection of input ripple from 10 Hz to 100 kHz
* ============================================================================
.include spice/husreg.spice

* ---------------------------------------------------------------- sources
vin    vin    0      dc {vdd} ac 1
vrefs  vrefs  0      0.7
rref   vrefs  vref   10k
ibias  vin    ibias  5u
rbias  vin    ibias  10meg

* ---------------------------------------------------------------- load
rload  vout   0      {1.4/max(iload,1e-12)}
cload  vout   0      100p

xdut   vin vout vref ibias 0 vin  husreg

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vout) v(vin)

* 200 points a decade: a peak with a Q of 10 midway between two of them still
* reads within 0.06 dB.
ac dec 200 10 10meg

let gain_db = db(v(vout)/v(vin))
meas ac gain_1k   find gain_db at=1e3
meas ac gain_10k  find gain_db at=1e4
meas ac gain_100k find gain_db at=1e5

* ---------------------------------------------------------------- band
* The edges sit 0.1 % outside 10 Hz and 1 kHz, because the sweep's points
* gather rounding and a 1 kHz point a hair above 1e3 would fall out.
meas ac gain_band max gain_db from=9.99 to=1.001e3

let psrr_1k_db   = -gain_1k
let psrr_10k_db  = -gain_10k
let psrr_100k_db = -gain_100k
let psrr_min_db  = -gain_band
print psrr_1k_db
print psrr_100k_db
print psrr_10k_db
print psrr_min_db
.endc
.end
