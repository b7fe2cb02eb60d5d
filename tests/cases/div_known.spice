* ============================================================================
* div_known.spice    plain divider of known ratio, resistive gate loads
* ============================================================================
.param div_rtop  = 11k
.param div_rbot  = 9k
.param div_rgate = 1meg

.subckt husreg_div VOUT VFB VSS
rtop   VOUT  VFB  {div_rtop}
rbot   VFB   VSS  {div_rbot}
.ends husreg_div

* Each input device stands for a gate with a resistor to ground, so VFB on a
* wrong pin moves the ratio. The channel carries the bench's tail current.
.subckt sky130_fd_pr__pfet_01v8_lvt D G S B l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
rgate  G     0    {div_rgate}
rchan  S     D    10k
.ends sky130_fd_pr__pfet_01v8_lvt
