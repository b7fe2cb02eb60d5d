* ============================================================================
* loop_slow_pole.spice    loop with its dominant pole below the sweep
* ============================================================================
.param loop_gm1 = 11.6u
.param loop_gm2 = 1m
.param loop_gm3 = 10u
.param loop_r1  = 1e15
.param loop_c1  = 8p
.param loop_rg  = 1e15
.param loop_r2  = 10k
.param loop_c2  = 10p
.param loop_rd1 = 100k
.param loop_rd2 = 100k
.param loop_rin = 200k
.param loop_rc  = 1meg
.param loop_cd  = 10n
.param loop_cc  = 1

.subckt husreg_open VIN VOUT VREF IBIAS VSS EN VFB VFBEA GATE GATEEA SENSE
* amplifier, input coupled through cc and rc
rin   VFBEA  VSS     {loop_rin}
cc    VFBEA  vc      {loop_cc}
rc    vc     VSS     {loop_rc}
g1    VSS    GATEEA  vc VSS    {loop_gm1}
g3    VSS    GATEEA  vo VSS    {loop_gm3}
r1    GATEEA VSS     {loop_r1}
c1    GATEEA VSS     {loop_c1}

* pass stage and output buffer
rg    GATE   VSS     {loop_rg}
g2    vo     VSS     GATE VSS  {loop_gm2}
r2    vo     VSS     {loop_r2}
c2    vo     VSS     {loop_c2}
ebuf  VOUT   VSS     vo VSS    1

* divider
rd1   VOUT   VFB     {loop_rd1}
rd2   VFB    VSS     {loop_rd2}
cd    VFB    VSS     {loop_cd}
rib   IBIAS  VSS     100k
.ends husreg_open

.subckt husreg VIN VOUT VREF IBIAS VSS EN
xcore VIN VOUT VREF IBIAS VSS vfb vfb gate gate VOUT husreg_open
.ends husreg
