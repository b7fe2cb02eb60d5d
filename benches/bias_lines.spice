husreg_bias bias lines testbench
* ============================================================================
* bias_lines.spice    unit pfet source current under regulator loads
* ============================================================================

* ---------------------------------------------------------------- sources
vin    vin    0      {vdd}
ibias  vin    ibias  5u
rbias  vin    ibias  10meg

* ---------------------------------------------------------------- block
xdut   vin 0 ibias pbias ncas pcas  husreg_bias

* ---------------------------------------------------------------- loads
* Kit devices stand for the bias devices of the amplifiers. The unit source
* and sink have their drains at 0.9 V. The four nfet and four pfet cascode
* gates of the correction amplifier have their sources at the voltages of
* their nodes in regulation at 1.8 V.
vpunit    punit    0        0.9
xpunit    punit  pbias  vin    vin    sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

vnunit    nunit    0        0.9
xnunit    nunit  ibias  0      0      sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

vncdrain  ncdrain  0        0.9
vncsource ncsource 0        0.22
xncas     ncdrain  ncas  ncsource  0  sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=4

vpcdrain  pcdrain  0        0.9
vpcsource vin      pcsource 0.4
xpcwide   pcdrain  pcas  pcsource  vin  sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1 m=2
xpcnarrow pcdrain  pcas  pcsource  vin  sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=2

.control
optran 1 1 1 0 0 0
set num_threads=1
save i(vpunit)
op
let pbias_unit_ua = 1e6*i(vpunit)
print pbias_unit_ua
.endc
.end
