.. ============================================================================
.. husreg_model.rst    behavioural model design note
.. ============================================================================

husreg behavioural model
========================

1 Design
--------

model/husreg.va is one Verilog-A module with the ports of husreg (VIN, VOUT,
VREF, IBIAS, VSS), compiled by OpenVAF into build/model/husreg.osdi. It is
continuous in time throughout. Its internal nodes are the pass gate, VREFV,
VFB, the dropout detector's mirror node and a low-passed copy of VIN. The
equations follow the block diagram:

* Divider. Two resistors, r_top and r_bottom, from VOUT through VFB to VSS.
* Pass device. I(VSG, VSD) = p_is · F^p_power · tanh(VSD / V_dsat) ·
  (1 + p_lambda·VSD), with F = ln(1 + exp((VSG − V_t)/(2·n·U_T))),
  V_t = p_vt − p_sigma·VSD and V_dsat = 2·U_T + p_vsat·2·n·U_T·F. The n-well
  is at VIN, so VSG and VSD are the only variables. It holds from leakage to
  beyond 20 mA and into dropout. Its capacitances to VIN, VOUT and the
  gate are taken at 20 mA.
* Error amplifier. Its output current into the gate is a tanh-limited
  transconductance of VFB − VREFV, with separate pull-up and pull-down
  limits. The transconductance and both limits move from their no-load to
  their 20 mA values with tanh(I_pass/ea_knee), as the replica tail does. The
  gate node's own conductance draws g_out·(V_gate − V_h) from the amplifier,
  and VIN adds ea_gvin·ΔVIN. Cm and the gate's own capacitance complete the
  node.
* Overshoot excess. A sink from VOUT rises from the amplifier's input axis
  above a fitted threshold, and its current holds the correction amplifier
  (RUN) as the transistors do.
* Dropout detector. A logistic in the gate voltage with its leakage floor,
  plus a conductance to VIN, passes through the pole of its mirror node and
  sinks from VREFV. Capacitive terms from the gate and from VIN act on VREFV
  directly.
* Correction amplifier. A tanh-limited transconductance of VREF − VFB into
  its capacitor, with its output conductance, its window clamp (edges, slope,
  limit and knee) and its current from VIN. That current is a conductance
  that steps up through a pole near 100 Hz, plus a capacitance.
* Pins. IBIAS is a resistor as the bias diode presents it, VIN carries the
  blocks' quiescent current, and VIN reaches VREF and VFB through the input
  pairs' capacitances.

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
sink_*, run_sink    no-load sweep, sink current and RUN                     fit of the log of the rise; RUN at VIN/2
det_*, c_det*       gate swept from VSS to VIN; AC on gate and VIN          logistic on the tail; complex fit to 3 kHz
ca_gm, ca_max,      husreg_ca (with husreg_bias), INN swept, OUT held       slope at zero output current, sweep ends
ca_offset
clamp_*             same, OUT swept ±250 mV around VREF                     least squares, relative with a 20 nA floor
c_ca, ca_gout       same, AC on OUT, 1 MHz and 10 Hz                        plus VREFV's wire load
ca_gvin*, ca_tvin,  same, AC on VIN, 1 Hz to 10 kHz                         complex fit of conductance, pole and
ca_cvin                                                                     capacitance
c_vin_ref, c_vin_fb both amplifiers, AC on VIN, 10 kHz                      currents into VREF and VFB
i_q, r_ibias        husreg_bias alone and with each amplifier               supply currents, pin voltage
=================== ======================================================= ===========================================

The small-signal runs of both amplifiers are made at the input where their
output current is zero, as it is in regulation. The PSRR at 1 kHz lies near a
notch where the correction amplifier's supply current and the current that
moves VREFV cancel, so a 1 % error in the error amplifier's supply
admittance moves it by about 2 dB (design review case 23).

3 Loop margin
-------------

The model has no inner port at which a loop can be broken. Its return ratio
T with respect to the error amplifier's transconductance comes from the
output impedance at full and at half transconductance (Blackman): with no
loop left when the output is shorted, 1/Z is linear in the transconductance,
and T = 2(y₁ − y½)/(2y½ − y₁) with y = 1/Z. Both copies sit in one deck. The
sweep runs from 10 kHz to 1 GHz, because below about 10 kHz the detector
closes a loop through the gate with the output shorted. model.pm_deg is the
smaller margin at 0 and 20 mA (own row, at least 45°).

4 Results
---------

The table compares the model with the transistors at 1.8 V input and 20 mA,
from the model bench of ``signoff run signoff/husreg.toml`` (bias, CA and
divider extracted, EA and pass schematic).

========== ============ ============ ====== ============ ============ ============ ============ ========= =========
Corner     PSRR 1 kHz   PSRR 1 kHz   Error  PSRR 100 kHz PSRR 100 kHz Undershoot   Undershoot   PM 0 mA   PM 20 mA
           model (dB)   trans. (dB)  (dB)   model (dB)   trans. (dB)  model (mV)   trans. (mV)  model     model
========== ============ ============ ====== ============ ============ ============ ============ ========= =========
typical    93.98        94.56        0.58   22.13        22.47        47.57        49.13        60.24°    88.46°
slow_cold  94.92        95.92        1.01   23.02        23.37        37.43        39.24        61.18°    88.48°
slow_hot   90.31        90.33        0.02   20.97        21.13        57.28        59.67        56.54°    88.53°
fast_cold  89.58        88.80        0.78   23.26        23.85        38.50        39.33        65.57°    88.30°
fast_hot   80.70        80.68        0.02   21.37        21.51        56.78        58.59        61.54°    88.41°
========== ============ ============ ====== ============ ============ ============ ============ ========= =========

5 Limits
--------

The pass device's capacitances are constant at their 20 mA values, and the
fit is least accurate in deep triode at high VSG (up to about 10 %). The
amplifiers' internal poles above 50 MHz are left out. The excess sink is
fitted at no load only. Mismatch is not modelled: the model describes each
corner's nominal devices. The window clamp and the detector are fitted on
their static curves, so recovery from dropout in the model follows the
transistors only roughly. Noise is not modelled.
