.. ============================================================================
.. husreg_model.rst    behavioural model design note
.. ============================================================================

husreg behavioural model
========================

1 Design
--------

model/husreg.va is one Verilog-A module with the ports of husreg (VIN, VOUT,
VREF, IBIAS, VSS, EN), compiled by OpenVAF into build/model/husreg.osdi. It
is continuous in time throughout. Its internal nodes are the pass gate,
VREFV, VFB, the dropout detector's mirror node, a low-passed copy of VIN,
the nodes of the error amplifier's transient path (sf, nf and lf for falls,
gr and nx for rises) and the wake-up timer. The equations follow the block
diagram, and section 4 adds EN:

* Divider. Two resistors, r_top and r_bottom, from VOUT through VFB to VSS.
* Pass device. I(VSG, VSD) = p_is · F^p_power · tanh(VSD / V_dsat) ·
  (1 + p_lambda·|VSD|), with F = ln(1 + exp((VSG − V_t)/(2·n·U_T))),
  V_t = p_vt − p_sigma·|VSD| and V_dsat = 2·U_T + p_vsat·2·n·U_T·F. The
  n-well is at VIN, so VSG and VSD are the only variables. With VOUT above
  VIN, VOUT is the source, so VSG and V_t are taken from the higher of VIN
  and VOUT, that maximum being rounded over 5 mV. The current then changes
  sign, but not size, when VIN and VOUT are exchanged. It holds from
  leakage to beyond 20 mA and into dropout. Its capacitances to VIN, VOUT
  and the gate are taken at 20 mA.
* Error amplifier. Its output current into the gate is a tanh-limited
  transconductance of VFB − VREFV, with separate pull-up and pull-down
  limits. The transconductance and both limits move from their no-load to
  their 20 mA values with tanh(I_pass/ea_knee), as the replica tail does,
  and further with the rise path's tail copy. The gate node's own
  conductance draws g_out·(V_gate − V_h) from the amplifier, and VIN adds
  ea_gvin·ΔVIN. Cm and the gate's own capacitance complete the node.
* Transient path, falls. CCF from VOUT (the regulator ties SENSE to VOUT)
  and CCV from VIN couple into sf, where MCF's current
  I_f = I_idle·exp(−V_sf/(n_f·U_T)) works against MBF's idle current I_idle
  and so discharges sf back to rest. I_f charges the mirror node nf (C_nf)
  against the dead-zone sink I_zone·tanh(V_nf/0.1 V) and the diode MNXF,
  I_spec·F(u)² with F(u) = ln(1 + e^(u/2)) and u = (V_nf − V_t)/(1.4·U_T).
  MNYF pulls the gate with gain·I_spec·F(u − V_lf/U_T)², its source at lf,
  which C_lf holds and MNLF empties with I_bleed·tanh(V_lf/(4·U_T)). A pull
  ends once it has charged C_lf, which bounds its charge.
* Transient path, rises. CCR couples VOUT into gr, which R_BR holds at rest
  and C_gr loads, a high pass of about 11 µs. MGR's current over its idle,
  exp(V_gr/(n_r·U_T)), charges nx against a dead zone and the diode MNXR of
  the same form as at nf, all in units of that idle current, which no port
  shows. The node's capacitance is then a time per volt (rise_tnx). MNYR
  sinks rise_sspec·F((V_nx − rise_svt)/(rise_sn·U_T))² from VOUT. The sink
  holds the correction amplifier with run = 1/(1 + (I_sink/run_sink)²), as
  RUN does, and its tail copy adds tail_max·I_sink/(I_sink + tail_knee) to
  the error amplifier's load term.
* Dropout detector. A logistic in the gate voltage (written with tanh, so
  that it cannot overflow) with its leakage floor,
  plus a conductance to VIN, passes through the pole of its mirror node and
  sinks from VREFV. Capacitive terms from the gate and from VIN act on VREFV
  directly.
* Correction amplifier. A tanh-limited transconductance of VREF − VFB
  into its capacitor, with its output conductance, its window clamp (edges,
  slope, limit and knee) and its current from VIN. That current is a
  conductance that steps up through a pole near 100 Hz, plus a capacitance.
  The transconductance is scaled by run, and a weaker held form
  (ca_gm_held, ca_max_held, ca_offset_held) takes the share on − run,
  because MPFZ leaves the input pair part of the tail current while RUN is
  low.
* Pins. IBIAS is a resistor as the bias diode presents it, VIN carries the
  blocks' quiescent current, and VIN reaches VREF and VFB through the input
  pairs' capacitances.

No port shows the voltage scale of the path's mirror nodes, which trades
against their threshold and capacitance, so the diodes' slope factor is
fixed at 1.4. MTF2 leaves the triode within about 0.1 V of nf, and MNYF and
MNYR saturate within about 0.1 V of their drains (the gate and VOUT), so
those knees are 0.1 V. MNIF and MNIR, by which each path holds the other
off, are left out. In a scratch copy of the steps testbench run at typical
with the path's internal nodes saved (not kept in the project), the other
path's mirror node stays at rest through both the 0 to 20 mA step and the
release, so the hold-off does not act on those figures.

2 Parameters
------------

benches/model.tcl writes every parameter at each corner from block runs
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so a drawn block enters as its
extracted layout. It then checks the file (tools/model_lib.tcl refuses a
missing, unknown, repeated or garbled entry) and builds the model card from
it. No figure of a transistor run of the regulator enters the model. The
table lists the runs, all at 1.8 V input, with IBIAS fed as in the benches
(5 µA with 10 MΩ from VIN).

=================== ======================================================= ===========================================
Parameters          Block run                                               How taken
=================== ======================================================= ===========================================
r_top, r_bottom     husreg_div at VOUT = 1.4 V                              VFB and the current
p_*                 husreg_pass, VSD 0.05 V to 0.8 V, gate VSS to VIN       least squares, relative with a 20 µA floor
c_gs, c_gd, c_ds    husreg_pass at the 20 mA gate, 1 MHz                    currents into the held terminals
ea_gm*, ea_up*,     husreg_ea (with husreg_bias), INP swept, gate held at   slope at zero output current, sweep ends
ea_down*, ea_knee   the pass device's no-load, 2 mA and 20 mA voltages      2 mA share of the gm step
ea_gout*, ea_vh*    same, AC on the gate at zero output current             conductance and its zero
ea_gvin, det_gvin   same, AC on VIN at 20 mA                                currents into OUT and INN
c_m, c_g            same, AC on VOUT and on the gate, 1 MHz                 plus the top level's wire loads
det_*, c_det*       gate swept from VSS to VIN; AC on gate and VIN          logistic on the tail; complex fit to 3 kHz
fall_ccf, fall_ccv, path runs (below), AC on SENSE 10 Hz to 100 MHz, AC on  two-branch fit of SENSE's admittance, VIN's
fall_idle           VIN at 10 MHz                                           transfer into SENSE
rise_ccr, rise_cgr, same                                                    what SENSE's capacitance leaves beside CCF,
rise_rbr                                                                    the rise branch's share and pole
fall_*              path runs, falls 1 to 5                                 path integrated, fitted to the gate's and
                                                                            SENSE's currents
rise_*              path runs, rises 1 to 4                                 path integrated, fitted to VOUT's current
run_sink            path run, rise 1                                        sink as RUN falls through VIN/2
tail_max, tail_knee path runs, rises 1 to 4, as the sink decays             added pull-up limit over ea_up20 − ea_up0
ca_gm, ca_max,      husreg_ca (with husreg_bias), INN swept, OUT held       slope at zero output current, sweep ends
ca_offset
ca_*_held           same, RUN at VSS                                        slope at zero output current, sweep ends
clamp_*             same, OUT swept ±250 mV around VREF                     least squares, relative with a 20 nA floor
c_ca, ca_gout       same, AC on OUT, 1 MHz and 10 Hz                        plus VREFV's wire load
ca_gvin*, ca_tvin,  same, AC on VIN, 1 Hz to 10 kHz                         complex fit of conductance, pole and
ca_cvin                                                                     capacitance
c_vin_ref, c_vin_fb both amplifiers, AC on VIN, 10 kHz                      currents into VREF and VFB
i_q, r_ibias        husreg_bias alone and with each amplifier               supply currents, pin voltage
=================== ======================================================= ===========================================

The small-signal runs of both amplifiers are made at the input where their
output current is zero, as it is in regulation. RUN sits on VIN in the runs
of husreg_ca, as MPRN holds it in the regulator, except in the held sweep. The PSRR at 1 kHz lies near a
notch where the correction amplifier's supply current and the current that
moves VREFV cancel, so a 1 % error in the error amplifier's supply
admittance moves it by about 2 dB (design review case 23).

The path runs drive SENSE of husreg_ea (with husreg_bias) on its own, with
VOUT held at 1.4 V and the gate at the pass device's no-load voltage, so Cm
carries no current. The gate's current is then the fall path's pull and
VOUT's current the rise path's sink. INP sits where the output current is
zero for the falls, and 150 mV above INN for the rises, so that the gate's
current there is the pull-up limit that the sink's tail copy raises. RUN is
left free. The stimuli are given as SENSE less VOUT.

============ ============================================================== ====================
Run          SENSE                                                          Read
============ ============================================================== ====================
AC           AC, 10 Hz to 100 MHz; then AC on VIN at 10 MHz                 SENSE's current
fall 1       falls as a 20 mA/µs load ramp starts to pull 100 pF down, to   gate and SENSE
             −100 mV, held 30 ns, back over 100 ns
fall 2       the same at three times the ramp, to −150 mV, back over 50 ns  gate and SENSE
fall 3       the same at a third of the ramp, to −60 mV, held               gate and SENSE
fall 4, 5    −1 V/µs for 0.5 µs; −0.3 V/µs for 1 µs                         gate and SENSE
rise 1 to 3  +30 mV over 1 µs, +20 mV over 0.5 µs, +50 mV over 1 µs         VOUT, gate and RUN
rise 4       +40 mV along a parabola over 0.7 µs                            VOUT, gate and RUN
============ ============================================================== ====================

tools/model_lib.tcl integrates each path's equations as husreg.va writes
them, by backward Euler on a grid of 1 ns over the falls' edges and 10 ns
over the rises', and the least-squares fit matches the integrated path to
the runs. SENSE's admittance at idle is a capacitance into each path's
node, and the branch with the lower pole is the rise path's. sf's own
capacitance (MCF's gate and the junctions, tens of fF) is left out, so the
fall branch's share CCF²/(CCF + CCV) and VIN's transfer
CCF·CCV/(CCF + CCV) give CCF and CCV, and the fall branch's pole gives
I_idle. What SENSE's capacitance leaves beside CCF is CCR. The tail copy
lags the sink's rise, so it is read as the sink decays.

3 Loop margin
-------------

The model has no inner port at which a loop can be broken. Its return ratio
T with respect to the error amplifier's transconductance comes from the
output impedance at full and at half transconductance (Blackman): with no
loop left when the output is shorted, 1/Z is linear in the transconductance,
and T = 2(y₁ − y½)/(2y½ − y₁) with y = 1/Z. Both copies sit in one deck, and
the path's couplings load VOUT in each. The sweep runs from 10 kHz to 1 GHz,
because below about 10 kHz the detector closes a loop through the gate with
the output shorted. model.pm_deg is the smaller margin at 0 and 20 mA (own
row, at least 45°).

4 Power-down and wake-up
------------------------

EN acts through one smooth state, on = ½·(1 + tanh((V_EN − en_ratio·V_IN)/10 mV)),
and off = 1 − on. The input's hysteresis is left out. With EN low the pass
current is replaced by the array's off current p_ioff·tanh(VSD/(4·U_T)), a
conductance 1/r_gate_off pulls the gate to VIN, 1/r_discharge pulls VOUT to
VSS, IBIAS sees r_ibias_off instead of r_ibias, and VIN draws i_off instead
of i_q. The error amplifier's output current, the fall path's pull, the
dropout detector, the correction amplifier's own currents and its clamp are
all scaled by on.

The power-down current at the VIN pin is therefore p_ioff + i_off. The
amplifiers' leakage with their bias off is not included.

Below about 0.5 V at VIN no device in husreg conducts. The model writes
this as unpowered = ½·(1 − tanh((V_IN − 0.5 V)/50 mV)), which resets the
wake-up timer, turns the dropout detector off and empties VREFV through a
conductance of c_ca/1 µs. Without the first two, EN tied to an input at 0 V
would give on = ½, so that the detector charged its slow node through a
supply interruption and held the output 72 mV low 500 µs after the supply
returned from 1 ms at 0 V. The third stands for husreg_mode's reset of a
return (the power-down note, section 4.3), which empties VREFV early in the
input's rise whatever it kept: without it the model kept VREFV through an
interruption to 0.1 V to 0.3 V and its restart peaked at 1799.4 mV, against
1526.0 mV for the transistors before that reset. The model empties VREFV by
level while the transistors do so on the input's rise, so after a very slow
return from below 0.5 V the model's VREFV starts empty where the
transistors' may not. With it, the start-up deck with husreg as the model
at typical's parameters, run by hand, peaks at 1446.3 mV after
interruptions to 0 V of 20 µs, 200 µs and 1 ms (the transistors 1434.9 mV),
at 1449.7 mV after 20 µs at 0.1 V to 0.3 V (the transistors 1435.3 mV) and
at 1445.2 mV from the all-zero state (the transistors 1434.4 mV), and
settles within 0.43 µs (the transistors 0.26 µs).

The wake-up timer is an internal node whose voltage counts microseconds
since EN rose, as CD's discharge does in husreg_mode. It is reset within 50
ns while EN is low or VIN is unpowered: MPR holds the delay node at VIN
while EN is low, and MPRZ early in a return of the supply. HOLD then falls
linearly from V_IN to VSS, as the starved inverter discharges CH, crossing
V_IN/2 at hold_delay after EN rises. The ramp lasts 1.25·hold_taper, so
that its 90 % to 10 % time is hold_taper, and its corners are rounded over
about 0.2 µs. The switches on HOLD are nfets. MNK, MNR, MNGH and MNXH share
MNK's threshold hold_vt, written with the overdrive d = max(V_HOLD −
hold_vt, 0)/(V_IN − hold_vt) and the state h = 1/(1 + exp(−(V_HOLD −
hold_vt)/(1.4·U_T))), both rounded over 1.4·U_T. MNV's source sits at VREF,
so it turns off at a HOLD of about 1.4 V to 1.5 V, 8 µs to 12 µs before the
others. It has its own threshold hold_vt_vrefv and overdrive d_V of the
same form:

* MNV conducts d_V/r_vrefv_hold between VREFV and VREF, so VREFV relaxes to
  VREF while EN is low and stays there while held.
* MNR holds the correction amplifier: its running form is scaled by
  on·(1 − h) besides the rise path's run factor, and its held form takes
  the rest.
* MNGH holds gr at rest and MNXH holds nx low, both as conductances scaled
  by h, so the rise path's sink stays off.
* MNK sinks hold_sink·d²·tanh(V_OUT/0.1 V) from VOUT.

While MNV conducts, it carries the held amplifier's current. Once MNV has
opened, the held amplifier moves VREFV toward the value at which VFB meets
VREF, so most of the output's offset from the hold is corrected before RUN
rises. Without the held form and MNV's own threshold, the model's VREFV
stayed at VREF until RUN rose, and its output, which climbs by about 7 mV
as the hold sink fades, returned to 1.400 V only through the running
amplifier's time constant, c_ca/ca_gm (about 8 µs at fast_hot).

The table lists the runs that give these parameters, at 1.8 V input with
IBIAS fed as in the other runs.

=================== ======================================================= ===========================================
Parameters          Block run                                               How taken
=================== ======================================================= ===========================================
p_ioff              husreg_pass, gate at VIN, VOUT at VSS                   current into VOUT
i_off, r_ibias_off  husreg_mode with husreg_bias, EN low, GATE at VIN, VOUT supply current, IBIAS's voltage over its
                    at VSS, VREFV at VREF                                   current
r_discharge,        same, AC at 10 Hz on VOUT, GATE and VREFV               inverse of each conductance
r_gate_off,
r_vrefv_hold
en_ratio            same, EN swept up and then down                         midpoint of the crossings of `on` through
                                                                            VIN/2, over VIN
hold_delay,         same, EN rising at 1 µs in 10 ns, VOUT at 1.4 V, GATE   EN through VIN/2 to HOLD through VIN/2;
hold_taper          at the no-load gate voltage, VREFV 5 mV below VREF      HOLD from 90 % to 10 % of VIN
hold_sink, hold_vt  same                                                    mean VOUT current from 1 µs after EN rises
                                                                            to half the delay; square law of the
                                                                            current against HOLD from 10 % to 80 % of
                                                                            it
hold_vt_vrefv       same                                                    zero of a line through MNV's conductance
                                                                            against HOLD, from 10 % to 80 % of its
                                                                            value before HOLD falls
ca_*_held           husreg_ca, RUN at VSS (section 2)                       slope at zero output current, sweep ends
=================== ======================================================= ===========================================

The next table gives the thresholds and the correction amplifier's held
transconductance from the run of section 5. With RUN low, MPFZ's n-well at
VIN leaves the tail above the inputs (by 0.27 V at fast_hot), so the
low-threshold pair keeps a share of the current, largest at the fast
corners.

========== ======== ============= ======== ==========
Corner     hold_vt  hold_vt_vrefv ca_gm    ca_gm_held
           (V)      (V)           (µS)     (µS)
========== ======== ============= ======== ==========
typical    0.490    1.457         4.03     2.46
slow_cold  0.564    1.503         4.70     0.61
slow_hot   0.460    1.438         3.79     1.70
fast_cold  0.521    1.482         4.57     3.42
fast_hot   0.421    1.401         3.63     3.29
========== ======== ============= ======== ==========

benches/model.tcl runs the enable testbench on the model and on the
transistors at the bench's corner, once as a wake-up at no load from the
operating point with EN low and once with EN falling at no load, and prints
the settling into 1.400 V ± 15 mV after EN rises, the highest output, and
the current into the VIN pin over the last 50 µs of the power-down run. The
table gives the results of the run of section 5, 1.8 V input.

========== ======= ======= ======== ======== ======== ======== ========== ==========
Corner     HOLD    HOLD    Settling Settling Highest  Highest  Power-down Power-down
           delay   taper   model    trans.   model    trans.   model      trans.
           (µs)    (µs)    (µs)     (µs)     (mV)     (mV)     (nA)       (nA)
========== ======= ======= ======== ======== ======== ======== ========== ==========
typical    20.5    17.5    3.36     3.08     1409.9   1413.3   0.78       2.42
slow_cold  22.0    22.4    4.07     4.11     1408.4   1409.7   0.10       1.58
slow_hot   30.6    24.6    3.74     2.98     1410.2   1413.2   9.45       12.2
fast_cold  12.9    12.0    3.06     2.88     1408.9   1412.1   0.44       1.65
fast_hot   19.2    14.1    2.63     1.91     1412.8   1413.8   166        172
========== ======= ======= ======== ======== ======== ======== ========== ==========

From 20 µs after EN rises, the model's output follows the transistors'
within 2.8 mV at every corner. Both stay within 1 mV of 1.400 V from
within 1.3 µs of each other, except at slow_cold and slow_hot, where the
held amplifier is weaker and the model arrives later (38.4 µs against
33.4 µs and 46.8 µs against 38.6 µs after EN rises). At fast_hot the
model's highest output during the hold's fade is 1412.8 mV against
1411.8 mV, where it was 1416.8 mV before. The settling times come from the
rise after EN, which the model completes up to 0.8 µs later (0.04 µs
earlier at slow_cold). The transistors' highest output is an overshoot of
the start-up at 13 µs to 15 µs that the model does not show, so at
typical, slow_hot and fast_cold the model's highest output, reached during
the fade, lies about 3 mV below it. Before, the model's climb during the
fade happened to reach the same height there. The power-down current
agrees within 6 nA at fast_hot, where the pass array's leakage dominates,
and is 1 nA to 3 nA lower elsewhere. The amplifiers, whose leakage with their bias
off is left out, are the likely source, which has not been checked.

5 Results
---------

The tables compare the model with the transistors at 1.8 V input, from
the model bench of the sign-off run in .ci/run (bias, CA and divider
extracted, EA, pass array and husreg_mode schematic). The run times in the
second table come from an earlier run, ``signoff sim signoff/husreg.toml
model --corner typical,slow_cold,slow_hot,fast_cold,fast_hot -j 2``, 5 min
32 s for the five corners on two cores while the machine carried other
work; its figures were the same but for the transistors' PSRR, which
husreg_mode's reset of a supply return has moved by up to 0.06 dB since.
The first table holds the model's rows: PSRR at 20 mA, the undershoot of
the load-step testbench (2 mA to 20 mA) and the margins.

========== ============ ============ ====== ============ ============ ============ ============ ========= =========
Corner     PSRR 1 kHz   PSRR 1 kHz   Error  PSRR 100 kHz PSRR 100 kHz Undershoot   Undershoot   PM 0 mA   PM 20 mA
           model (dB)   trans. (dB)  (dB)   model (dB)   trans. (dB)  model (mV)   trans. (mV)  model     model
========== ============ ============ ====== ============ ============ ============ ============ ========= =========
typical    91.24        91.78        0.54   23.05        23.45        42.32        44.06        56.91°    88.50°
slow_cold  94.85        94.33        0.52   23.47        23.93        34.70        36.81        58.95°    88.48°
slow_hot   89.61        88.10        1.51   21.32        21.75        54.60        55.46        56.02°    88.57°
fast_cold  92.53        93.86        1.33   24.87        25.43        32.27        33.46        60.35°    88.39°
fast_hot   80.57        80.03        0.54   22.99        23.12        47.96        49.38        55.82°    88.52°
========== ============ ============ ====== ============ ============ ============ ============ ========= =========

At 300 Hz the two differ by 1.0 dB at most, and at 3 kHz by less than
0.7 dB, at every corner.

In the previous revision the bench stopped at slow_hot, at the load-step
testbench on the model, because no operating point was found for any load
below 20 mA. The cause lay in the pass device's equation for VSD below
zero, which mirrored the forward side. With the gate fully on, the current
was then flat in VSD apart from the channel-length term, and a Newton step
on VOUT from a point in saturation landed near VSD = ∓1/p_lambda. At
slow_hot the fit of the pass array at L = 0.18 µm puts its output
conductance into p_lambda (0.55 /V) and leaves p_sigma at its bound of
zero, so 1/p_lambda lies close to VIN. In the first step of gmin stepping,
with the gate held near VSS, VOUT cycled between −0.05 V and 3.40 V. The
plain Newton iterations and source stepping ended in NaN from the
detector's logistic, whose exp() overflows once a gate iterate passes
about 24 V. At the other corners, and at slow_hot with the earlier array
(p_lambda 0.15 /V, p_sigma 0.036), the threshold's shift with VSD makes
the two sides of the cycle unequal, and it breaks. det_max only moves the
gate's iterates by a few millivolts, so it kept or broke the cycle by
chance: the operating point was found with det_max from 1e-10 to 1e-8 A,
but not at 1e-12 A or 1e-7 A.

The pass device now takes VSG and the threshold's lowering from the higher
of VIN and VOUT (section 1), as the device does when VOUT is its source,
so the current rises steeply in reverse. Above VSD = 50 mV, where the
device is fitted, the current changes by less than 5 ppm, and
tools/model_lib.tcl fits the same form. The detector's logistic is written
with tanh, which has the same value without the overflow. In a scratch copy
of the load-step deck's operating point (not kept), at 2 mA and at no
load, 15 single changes to the slow_hot card (p_lambda 0.1 /V to 1.2 /V,
p_power 1.3 to 2.2, p_sigma 0.01 and 0.05, p_vt 0.6 V and 0.95 V, det_max
1e-12 A to 3e-6 A) gave an operating point in 30 of 30 cases, against 8 of
30 before. The figures of the other four corners are the same as before to
the digits printed.

The pass fit at slow_hot still ends on p_sigma's bound, with a weighted rms
of 7.6 % against 4.2 % to 5.0 % at the other corners. Started from
p_lambda = 0.3 /V and p_sigma = 0.035 on the same sweep, it reaches 3.6 %
with p_lambda = 0.19 /V and p_sigma = 0.033 (scratch run, not kept). The
fit's start is unchanged in this revision.

The second table holds the steps testbench's 0 to 20 mA step and its
release from 20 mA to 0, which the transient path shapes, with the path
fits' rms residuals (weighted, relative to each run's peak) and the bench's
wall time at each corner, from its first deck to its last figure. The
model's 0 to 20 mA dip lies 5 mV to 13 mV above the transistors', and its
release peak within 2 mV of theirs. Its dip after the release lies within
about 1 mV of theirs, because the held correction amplifier keeps acting
while the rise path holds RUN low. Without the held form it was 2 mV to
8 mV shallower.

========== ========= ========= ========= ========= ========= ========= ====== ====== ========
Corner     0→20 mA   0→20 mA   release   release   release   release   fit    fit    run time
           lowest    lowest    highest   highest   lowest    lowest    fall   rise
           model     trans.    model     trans.    model     trans.
           (mV)      (mV)      (mV)      (mV)      (mV)      (mV)
========== ========= ========= ========= ========= ========= ========= ====== ====== ========
typical    1294.0    1286.5    1438.5    1438.0    1392.3    1391.3    0.032  0.004  102 s
slow_cold  1310.4    1305.6    1434.9    1435.3    1396.7    1395.6    0.033  0.005  127 s
slow_hot   1280.8    1269.5    1445.3    1446.2    1393.1    1391.9    0.033  0.003  117 s
fast_cold  1306.3    1300.7    1431.8    1429.9    1392.6    1391.7    0.029  0.007  129 s
fast_hot   1285.9    1273.0    1439.5    1439.3    1389.4    1388.8    0.032  0.004  110 s
========== ========= ========= ========= ========= ========= ========= ====== ====== ========

With Cm cut to a tenth (tests/faults/cm_tenth.patch applied, husreg_ea
netlisted and the model rebuilt), the same command at typical gave the
model 24.0° in the run of the previous revision of this note, so
model_phase_margin fails. It was not repeated with this run.

6 Limits
--------

The pass device's capacitances are constant at their 20 mA values, and the
fit is least accurate in deep triode at high VSG (up to about 10 %). Its
reverse conduction, with VOUT above VIN, is not fitted but follows from
exchanging the terminals, and the drain's diode to the n-well is left out. The
amplifiers' internal poles above 50 MHz are left out. The transient path is
fitted with the gate held at its no-load voltage and VIN at 1.8 V, its
mutual hold-off is left out, and the input's coupling into sf (CCV) is
taken from a small-signal run only. Mismatch is not modelled: the model
describes each corner's nominal devices. The window clamp and the detector
are fitted on their static curves, so recovery from dropout in the model
follows the transistors only roughly. Noise is not modelled. EN's
hysteresis and the bias block's start-up after EN rises are left out, and
the model does not show the transistors' overshoot at start-up. MNR, MNGH and MNXH turn off at MNK's
threshold, whereas RUN rises in the transistors at a HOLD about 0.15 V
higher (fast_hot).
