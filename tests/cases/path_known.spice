* ============================================================================
* path_known.spice    transient path with known dead zones and currents
* ============================================================================
.param path_vt        = 0.45
.param path_gp        = 0.5m
.param path_rdiv      = 23k
.param path_out_rest  = 3u
.param path_vout_rest = -2u
.param path_cf        = 5p
.param path_rf        = 2k
.param path_fdz       = 0.3u
.param path_fgain     = 10
.param path_cr        = 50p
.param path_rr        = 200
.param path_rdz       = 50n
.param path_rgain     = 20
.param path_cx        = 0.5p
.param path_gx        = 0.2u
.param path_idle1     = 0.3u
.param path_idle2     = 0.4u
.param path_idle3     = 0.5u
.param path_idle4     = 0.6u
.param path_idle5     = 0.7u
.param path_idle6     = 0.8u
.param path_idle7     = 0.05u
.param path_idle8     = 0.02u
.param path_idle9     = 0.01u

* pass device linear in its gate drive, divider of two equal resistors
.subckt husreg_pass VIN GATE VOUT
bpass  VIN   VOUT  I = {path_gp}*(V(VIN) - V(GATE) - {path_vt})
.ends husreg_pass

.subckt husreg_div VOUT VFB VSS
rtop   VOUT  VFB   {path_rdiv}
rbot   VFB   VSS   {path_rdiv}
.ends husreg_div

.subckt husreg_bias VIN VSS IBIAS PBIAS NCAS PCAS
rib    IBIAS VSS   100k
rpbias PBIAS VSS   100k
rncas  NCAS  VSS   100k
rpcas  PCAS  VSS   100k
.ends husreg_bias

* Each path drives a capacitor into a resistor. Beyond its dead zone the
* resistor's current, times a gain, pulls OUT down (fall) or sinks from VOUT
* (rise). cx and gx couple SENSE into OUT at rest.
.subckt husreg_ea VIN VSS INP INN OUT VOUT PBIAS RUN NBIAS SENSE HOLD
iout   OUT   VSS   {path_out_rest}
ivout  VOUT  VSS   {path_vout_rest}

cfall  SENSE af    {path_cf}
rfall  af    VSS   {path_rf}
bpull  OUT   VSS   I = {path_fgain}*max(-V(af)/{path_rf} - {path_fdz}, 0)

crise  SENSE ar    {path_cr}
rrise  ar    VSS   {path_rr}
bsink  VOUT  VSS   I = {path_rgain}*max(V(ar)/{path_rr} - {path_rdz}, 0)

cx     SENSE OUT   {path_cx}
gx     VSS   OUT   SENSE VSS {path_gx}

* the path's pfets as diodes, each fed a known current
xmvns  d1 d1 VIN VIN sky130_fd_pr__pfet_01v8
xmpxf  d2 d2 VIN VIN sky130_fd_pr__pfet_01v8
xmpyf  d3 d3 VIN VIN sky130_fd_pr__pfet_01v8
xmpbr  d4 d4 VIN VIN sky130_fd_pr__pfet_01v8
xmpxr  d5 d5 VIN VIN sky130_fd_pr__pfet_01v8
xmpyr  d6 d6 VIN VIN sky130_fd_pr__pfet_01v8
xmptd  d7 d7 VIN VIN sky130_fd_pr__pfet_01v8
xmptb  d8 d8 VIN VIN sky130_fd_pr__pfet_01v8
xmprn  d9 d9 VIN VIN sky130_fd_pr__pfet_01v8
i1     d1 VSS {path_idle1}
i2     d2 VSS {path_idle2}
i3     d3 VSS {path_idle3}
i4     d4 VSS {path_idle4}
i5     d5 VSS {path_idle5}
i6     d6 VSS {path_idle6}
i7     d7 VSS {path_idle7}
i8     d8 VSS {path_idle8}
i9     d9 VSS {path_idle9}
.ends husreg_ea

.subckt sky130_fd_pr__pfet_01v8 D G S B l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
msky130_fd_pr__pfet_01v8 D G S B pstand w=10u l=1u
.ends sky130_fd_pr__pfet_01v8

.model pstand pmos level=1 vto=-0.5 kp=50u
