husreg_ea operating point testbench
* ============================================================================
* husreg_ea_op_tb.spice    small-signal quantities of the main loop
* ============================================================================
.include husreg_bias.spice
.include husreg_ea.spice
.include husreg_ca.spice
.include husreg_pass.spice
.include husreg_div.spice
.include spice/husreg.spice

vin    vin    0      {vdd}
vrefs  vrefs  0      0.7
rref   vrefs  vref   10k
ibias  vin    ibias  5u
rbias  vin    ibias  10meg
rload  vout   0      {1.4/max(iload,1e-12)}
cload  vout   0      100p
xdut   vin vout vref ibias 0 vin vfb vfb gate gate vout  husreg_open

.control
optran 1 1 1 0 0 0
set num_threads=1
op

* pass figures are the sum of its eight equal instances
let gm_ea_us    = 1e6*@m.xdut.xea.xmpb.msky130_fd_pr__pfet_01v8_lvt[gm]
let rgate_kohm  = 1e-3/(@m.xdut.xea.xmpup.msky130_fd_pr__pfet_01v8[gds]+@m.xdut.xea.xmndn.msky130_fd_pr__nfet_01v8[gds])
let gm_pass_ms  = 8e3*@m.xdut.xpass.xmp1.msky130_fd_pr__pfet_01v8[gm]
let gds_pass_ms = 8e3*@m.xdut.xpass.xmp1.msky130_fd_pr__pfet_01v8[gds]
let cg_pass_pf  = 8e12*@m.xdut.xpass.xmp1.msky130_fd_pr__pfet_01v8[cgg]
let gm_nb_us    = 1e6*@m.xdut.xea.xmnb.msky130_fd_pr__nfet_01v8[gm]
let cg_nb_ff    = 2e15*@m.xdut.xea.xmnb.msky130_fd_pr__nfet_01v8[cgg]
let gm_pd_us    = 1e6*@m.xdut.xea.xmpd.msky130_fd_pr__pfet_01v8[gm]
let cg_pd_ff    = 2e15*@m.xdut.xea.xmpd.msky130_fd_pr__pfet_01v8[cgg]
let tail_ua     = 1e6*(@m.xdut.xea.xmt.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xea.xmps.msky130_fd_pr__pfet_01v8[id])
let gate_v      = v(gate)
print gm_ea_us rgate_kohm gm_pass_ms gds_pass_ms cg_pass_pf gm_nb_us cg_nb_ff gm_pd_us cg_pd_ff tail_ua gate_v
.endc
.end
