* ============================================================================
* ca_known.spice    amplifier with a known input offset
* ============================================================================
.param ca_vos  = 1.7m
.param ca_gain = 1e5

.subckt husreg_ca VIN VSS INP INN OUT PBIAS NBIAS NCAS PCAS RUN
vos     shift INP   {ca_vos}
eamp    OUT   VSS   shift INN {ca_gain}
.ends husreg_ca

.subckt husreg_bias VIN VSS IBIAS PBIAS NCAS PCAS
rib     IBIAS VSS   100k
rpbias  PBIAS VSS   100k
rncas   NCAS  VSS   100k
rpcas   PCAS  VSS   100k
.ends husreg_bias

* The error amplifier's input device as a gate capacitance and a channel
.subckt sky130_fd_pr__pfet_01v8_lvt D G S B l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
cgate   G     S     20f
rchan   S     D     100k
.ends sky130_fd_pr__pfet_01v8_lvt
