* ============================================================================
* bias_no_pbias.spice    bias block with no PBIAS port
* ============================================================================
.subckt husreg_bias VIN VSS IBIAS NCAS PCAS
rib    IBIAS VSS    100k
rnc    NCAS  VSS    1meg
rpc    PCAS  VSS    1meg
.ends husreg_bias

.subckt sky130_fd_pr__pfet_01v8 D G S B l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bchan  S     D      I = 2u * (V(S) - V(G))
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__nfet_01v8 D G S B l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bchan  D     S      I = 2u * (V(G) - V(S))
.ends sky130_fd_pr__nfet_01v8
