husreg_ea transient path testbench
* ============================================================================
* path.spice    dead zones and large-signal currents of the EA's path
* ============================================================================

* ---------------------------------------------------------------- sweeps
* SENSE moves by acc*t^2/2 from rest, so its slope grows linearly with time.
* Over the path's own lag, about 0.3 us in the fall path (sf) and 13 us in
* the rise path (RBR with CCR), the slope grows by about 1 % of the dead
* zone, which the dead zones therefore read high. The sweeps end at 0.3 V/us
* and 6 mV/us. The couplings are linear MIM capacitors and nothing else sits
* on SENSE, so only its slope reaches the path and SENSE may run past the
* rails.
.param acc_fall  = 4e9
.param acc_rise  = 1e6
.param fall_stop = 75u
.param rise_stop = 6m

* Edges from rest after t_edge: 20 mV in 100 ns down, 50 mV in 100 ns up.
.param t_edge    = 100n
.param edge_time = 100n
.param edge_down = 20m
.param edge_up   = 50m

* ---------------------------------------------------------------- supply and bias
vin     vin     0       {vdd}
ibias   vin     ibias   5u
rbias   vin     ibias   10meg
xbias   vin 0 ibias pbias ncas pcas                       husreg_bias

* ---------------------------------------------------------------- pass gate at no load
* The pass device and the divider alone, at 1.4 V, with the gate servoed
* until the pass device carries the divider's current. This gives the gate
* voltage of the regulator at no load to within 1 mV at every corner, and
* OUT is held there from the second operating point on.
xrep    vin grep vrep                                      husreg_pass
xrepdiv vrep vfbrep 0                                      husreg_div
vrep    vrep    0       1.4
hrep    grep    grepbase vrep 1e8
vrepbase grepbase 0     1.2

* ---------------------------------------------------------------- amplifier
* VOUT and OUT are held, so Cm carries no current. The change of each
* source's current from rest is the path's action: OUT's the gate pull-down,
* VOUT's the sink. The input pair is balanced at 0.7 V. RUN drives only a
* gate in the correction amplifier, so here its own pull-up holds it, with
* 1 Gohm to VIN for the operating point.
vout    vout    0       1.4
vgate   gate    0       1.2
vinp    inp     0       0.7
rrun    vin     run     1g
xea     vin 0 inp inp gate vout pbias run ibias sense 0    husreg_ea

* ---------------------------------------------------------------- SENSE
* One source for every run, its shape chosen by the mode sources. The edges
* come from a PWL ramp, so that the time steps fall on their corners.
vsense    sense    shape  dc 0 ac 0
bsense    shape    0      v = 1.4
+ - v(modefall)*0.5*{acc_fall}*time*time
+ + v(moderise)*0.5*{acc_rise}*time*time
+ - v(modedown)*{edge_down}*v(ramp)
+ + v(modeup)*{edge_up}*v(ramp)
vramp     ramp     0      pwl(0 0 {t_edge} 0 {t_edge+edge_time} 1)
vmodefall modefall 0      0
vmoderise moderise 0      0
vmodedown modedown 0      0
vmodeup   modeup   0      0

* values for the control block
vaccfall  accfall  0      {acc_fall}
vaccrise  accrise  0      {acc_rise}
vfallstop fallstop 0      {fall_stop}
vrisestop risestop 0      {rise_stop}
vtedge    tedge    0      {t_edge}
vedgetime edgetime 0      {edge_time}

.control
optran 1 1 1 0 0 0
set num_threads=1

* ---------------------------------------------------------------- rest
op
let gate_0 = v(grep)
alter vgate dc = gate_0
op
let gate_mv   = 1000*v(gate)
let out_rest  = i(vgate)
let vout_rest = i(vout)
set rest = $curplot

* The path's own supply current is that of its pfets from VIN, read from
* the devices, because it shares VIN, VSS and the bias lines with the rest of
* the amplifier. This works while husreg_ea is simulated as a schematic.
let idle_ua = 1e6*(@m.xea.xmvns.msky130_fd_pr__pfet_01v8[id]
+ + @m.xea.xmpxf.msky130_fd_pr__pfet_01v8[id]
+ + @m.xea.xmpyf.msky130_fd_pr__pfet_01v8[id]
+ + @m.xea.xmpbr.msky130_fd_pr__pfet_01v8[id]
+ + @m.xea.xmpxr.msky130_fd_pr__pfet_01v8[id]
+ + @m.xea.xmpyr.msky130_fd_pr__pfet_01v8[id]
+ + @m.xea.xmptd.msky130_fd_pr__pfet_01v8[id]
+ + @m.xea.xmptb.msky130_fd_pr__pfet_01v8[id]
+ + @m.xea.xmprn.msky130_fd_pr__pfet_01v8[id])
print gate_mv
print idle_ua

* ---------------------------------------------------------------- small signal at rest
* Largest capacitance and conductance from SENSE into the held gate, over a
* band that holds the crossovers of both loops
alter vsense acmag = 1
ac dec 10 1k 10meg
let f   = real(frequency)
let y   = i(vgate)/v(sense)
let c_equiv_pf  = 1e12*vecmax(abs(imag(y))/(2*pi*f))
let gm_equiv_us = 1e6*vecmax(abs(real(y)))
print c_equiv_pf
print gm_equiv_us
alter vsense acmag = 0

* ---------------------------------------------------------------- dead zones
* The crossing of 1 uA is interpolated between time steps, and the slope
* there is the acceleration times its time.
alter vmodefall dc = 1
let tstop = @vfallstop[dc]
let tstep = tstop/4000
tran $&tstep $&tstop 0 $&tstep
let acc   = @vaccfall[dc]
let drawn = -(i(vgate) - {$rest}.out_rest)
let n     = length(drawn)
let idx   = vector(n)
let above = drawn ge 1u
let k     = vecmin(above*idx + (1-above)*n)
if k ge n
  echo "path: the pull-down never rises 1 uA above rest in the fall sweep"
else
  if k lt 1
    echo "path: the pull-down starts 1 uA above rest in the fall sweep"
  else
    let t_cross = time[k-1] + (1u - drawn[k-1])*(time[k] - time[k-1])/(drawn[k] - drawn[k-1])
    let fall_deadzone_vus = 1e-6*acc*t_cross
    print fall_deadzone_vus
  end
end
alter vmodefall dc = 0

alter vmoderise dc = 1
let tstop = @vrisestop[dc]
let tstep = tstop/4000
tran $&tstep $&tstop 0 $&tstep
let acc   = @vaccrise[dc]
let drawn = -(i(vout) - {$rest}.vout_rest)
let n     = length(drawn)
let idx   = vector(n)
let above = drawn ge 1u
let k     = vecmin(above*idx + (1-above)*n)
if k ge n
  echo "path: the sink never rises 1 uA above rest in the rise sweep"
else
  if k lt 1
    echo "path: the sink starts 1 uA above rest in the rise sweep"
  else
    let t_cross = time[k-1] + (1u - drawn[k-1])*(time[k] - time[k-1])/(drawn[k] - drawn[k-1])
    let rise_deadzone_vus = 1e-6*acc*t_cross
    print rise_deadzone_vus
  end
end
alter vmoderise dc = 0

* ---------------------------------------------------------------- edges
* The pull-down is taken over the 100 ns of the fall, the sink over 1 us
* from the start of the rise. Samples outside a window count as -1 A.
let t0 = @vtedge[dc]
let t1 = t0 + @vedgetime[dc]
let t2 = t0 + 1u
let tstop = t2 + 100n
set t0 = "$&t0"
set t1 = "$&t1"
set t2 = "$&t2"
set tstop = "$&tstop"

alter vmodedown dc = 1
tran 1n $tstop 0 1n
let drawn  = -(i(vgate) - {$rest}.out_rest)
let inside = (time ge $t0 - 1p)*(time le $t1 + 1p)
let pulldown_20mv_ua = 1e6*vecmax(drawn*inside - (1 - inside))
print pulldown_20mv_ua
alter vmodedown dc = 0

alter vmodeup dc = 1
tran 1n $tstop 0 1n
let drawn  = -(i(vout) - {$rest}.vout_rest)
let inside = (time ge $t0 - 1p)*(time le $t2 + 1p)
let sink_fast_ua = 1e6*vecmax(drawn*inside - (1 - inside))
print sink_fast_ua
alter vmodeup dc = 0
.endc
.end
