husreg_ca input offset testbench
* ============================================================================
* ca_offset.spice    correction amplifier input offset in its loop
* ============================================================================

* ---------------------------------------------------------------- supply and bias
vin     vin     0       {vdd}
ibias   vin     ibias   5u
rbias   vin     ibias   10meg
xbias   vin 0 ibias pbias ncas pcas                       husreg_bias

* ---------------------------------------------------------------- amplifier
* RUN is tied to the supply, so the amplifier never freezes here.
xca     vin 0 inp inn vrefv pbias ibias ncas pcas vin     husreg_ca

* reference behind its source resistance
vref    ref     0       0.7
rref    ref     inp     10k

* main loop and divider as a unity follower
efollow follow  0       vrefv 0 1
rdiv    follow  inn     11.5k

* ---------------------------------------------------------------- load on VREFV
* The error amplifier's INN device (MPA) is the load, a kit device of the
* same type and size fed its share of stage 1 at no load, with its drain on
* the stage-1 diode's voltage.
ieatail vin     eatail  2u
veadiode eadiode 0      0.75
xload   eadiode vrefv eatail eatail sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(inn) v(inp)
op
let offset_mv = 1000*(v(inn) - v(inp))
print offset_mv
.endc
.end
