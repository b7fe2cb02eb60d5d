* ============================================================================
* div_no_vfb.spice    divider with no VFB port
* ============================================================================
.subckt husreg_div VOUT VSS
rtop   VOUT  mid  11k
rbot   mid   VSS  9k
.ends husreg_div

.subckt sky130_fd_pr__pfet_01v8_lvt D G S B l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
rgate  G     0    1meg
rchan  S     D    10k
.ends sky130_fd_pr__pfet_01v8_lvt
