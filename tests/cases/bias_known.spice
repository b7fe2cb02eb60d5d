* ============================================================================
* bias_known.spice    fixed bias lines, linear transconductor devices
* ============================================================================
.param bias_vsg = 0.8
.param bias_gm  = 2u

.subckt husreg_bias VIN VSS IBIAS PBIAS NCAS PCAS
vpbias VIN   PBIAS  {bias_vsg}
rib    IBIAS VSS    100k
rnc    NCAS  VSS    1meg
rpc    PCAS  VSS    1meg
.ends husreg_bias

* Each device passes bias_gm times its gate drive from drain to source, so
* the unit pfet source carries bias_gm * bias_vsg.
.subckt sky130_fd_pr__pfet_01v8 D G S B l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bchan  S     D      I = {bias_gm} * (V(S) - V(G))
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__nfet_01v8 D G S B l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bchan  D     S      I = {bias_gm} * (V(G) - V(S))
.ends sky130_fd_pr__nfet_01v8
