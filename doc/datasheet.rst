.. ============================================================================
.. datasheet.rst    husreg datasheet
.. ============================================================================

husreg
======

1.400 V, 20 mA capacitor-less low-dropout regulator for SKY130

1 Description
-------------

husreg is an on-chip low-dropout regulator for a power-management chip. It
delivers 1.400 V at up to 20 mA from a 1.6 V to 1.95 V input over −40 °C to
85 °C, with no external capacitor beyond the 100 pF of its load. It carries
the variable-reference regulator of "Design and implementation of a
low-dropout voltage regulator with a stabilised output using the body-bias
technique" (Dahideh, Aminzadeh and Ghasemi, section 3) to SKY130. A fast
error amplifier (EA) drives a pfet_01v8 pass array, and a slow, well-matched
correction amplifier (CA) compares the divider node with the 0.7 V reference
and trims the EA's reference input. The DC error is therefore set by the CA
and the divider, and the EA only has to be fast. There is no trim. An
enable input (EN) powers the regulator down, discharges the output and holds
the loops for the first microseconds of a wake-up.

2 Features
----------

* 1.400 V output, 0 mA to 20 mA, 100 pF load, no external capacitor
* 1.6 V to 1.95 V input, dropout 136.4 mV at 20 mA (worst corner)
* Output within 1391.5 mV to 1406.3 mV over 30 mismatch seeds at 1.6 V, slow,
  −40 °C, untrimmed
* PSRR at 1 kHz of 80.0 dB or more at every corner with nominal devices; the
  figure rests on a cancellation near 1 kHz that mismatch breaks, which
  lowers it by tens of decibels (section 7.1)
* 64.2 µA quiescent current at typical, bias reference included
* Miller-compensated main loop with the gate as its dominant node, 53.8°
  or more of phase margin at 0 mA and 20 mA
* Transient path on the edges of the output, class B with a dead zone: a
  gate pull-down on falls and a sink from the output on rises
* Window clamp on the EA's reference and a dropout detector for start-up and
  recovery from dropout
* EN input with 137 mV or more of hysteresis, 2.4 nA from VIN with EN low at
  typical and 0.206 µA at worst
* Wake-up from EN into ±15 mV within 32.0 µs, peak 1442.1 mV, at worst over
  30 mismatch seeds at the two worst corners
* Verilog-A model with parameters from block simulations at each corner

3 Block diagram
---------------

The main loop runs from VFB through the EA and the pass device back through
the divider, with Cm (8 pF) from the gate to VOUT. The correction loop runs
from VFB through the CA into the EA's inverting input. The mode block
husreg_mode, not drawn below, takes EN and acts on the pass gate, the bias
lines, VOUT, VREFV and the hold inputs of the EA and the CA (section 8).

::

                     VIN ──────────────┬──────────────────────────┐
                                       │                          │
       IBIAS ──► husreg_bias ── bias ──┤                   husreg_pass (pfet_01v8)
                                       │                   gate │ ═Cm═ │
       VREF ─► husreg_ca (+)           │                        │      ├──── VOUT ──► load
       0.7 V      (−)◄──────── VFB ◄───┼──── husreg_div ◄───────┼──────┘
                  │ VREFV (clamped)    │                        │
                  └──► (−) husreg_ea ──┴──────── gate ──────────┘
                       (+)◄─── VFB

4 Ports
-------

The top cell husreg has six ports, all referred to VSS, in the order
``VIN VOUT VREF IBIAS VSS EN``.

===== ========= ======================= ==================================================
Port  Direction Range                   Function
===== ========= ======================= ==================================================
VIN   supply    1.6 V to 1.95 V         input, supply of every block, pass-device n-well
VOUT  output    1.400 V, 0 to 20 mA     regulated output
VREF  input     0.700 V, 10 kΩ source   reference, drives gates, and is switched onto VREFV (29.2 pF) while EN is low and early in a wake-up or a start-up
IBIAS input     5.0 µA into the pin     bias reference, sunk by an nfet diode
VSS   ground    0 V                     ground and substrate
EN    input     0 V to VIN              high to regulate, low to power down, drives only gates
===== ========= ======================= ==================================================

5 Operating conditions
----------------------

The characteristics hold under the conditions below. The corners used in
verification are typical (tt, 1.8 V, 27 °C), slow_cold and slow_hot (ss,
1.6 V, −40 °C and 85 °C, high R and C) and fast_cold and fast_hot (ff, 1.95 V,
−40 °C and 85 °C, low R and C).

======================== ============================== ==================
Condition                Value                          Note
======================== ============================== ==================
Input voltage            1.6 V to 1.95 V                pfet_01v8 pass
Load current             0 mA to 20 mA                  30 µA flows in the divider
Load capacitance         100 pF                         in parallel with the load
Reference                0.700 V behind 10 kΩ
Bias current             5.0 µA, 10 MΩ shunt from VIN
Temperature              −40 °C to 85 °C
======================== ============================== ==================

6 Electrical characteristics
----------------------------

The table gives the least and the greatest figure of ``signoff run
signoff/husreg.toml`` over the five corners, and over 30 mismatch seeds where
the conditions say so. Typ is the worst figure at the typical corner over the
row's conditions. Transistor figures come from
the regulator with husreg_bias, husreg_ca and husreg_div extracted from their
layouts (capacitance only) and husreg_ea and husreg_pass as schematics with
estimated wire loads. Model figures come from the Verilog-A model with its
parameters from block runs at the same corner.

========================================== ========================================= ======== ======== ========== ===== ============ ===========
Parameter                                  Conditions                                Min      Typ      Max        Unit  Limit        Source
========================================== ========================================= ======== ======== ========== ===== ============ ===========
Output voltage                             1.6 V, 20 mA, every corner                1399.0   1399.8   1400.0     mV    1385 to 1415 transistors
Output voltage, 30 mismatch seeds          1.6 V, 20 mA, slow_cold                   1391.5   −        1406.3     mV    1380 to 1420 transistors
Dropout voltage                            20 mA, output fallen 1 %                  98.5     115.1    136.4      mV    ≤ 200        transistors
Line regulation                            1.6 V to 1.95 V, 20 mA                    0.009    0.155    0.98       mV    ≤ 2          transistors
PSRR at 1 kHz                              1.8 V, 20 mA, 100 pF                      80.0     91.8     94.3       dB    ≥ 46         transistors
Least PSRR from 10 Hz to 1 kHz             1.8 V, 20 mA, 100 pF                      78.6     86.0     87.4       dB    ≥ 46 (own)   transistors
PSRR at 100 kHz                            1.8 V, 20 mA, 100 pF                      21.7     23.5     25.4       dB    ≥ 30 (aim)   transistors
Main-loop phase margin                     0 and 20 mA, 1.6 and 1.95 V               53.8     53.8     87.3       deg   ≥ 45         transistors
Main-loop phase margin, 30 seeds           0 mA, 1.6 and 1.95 V, every corner        52.9     −        60.1       deg   ≥ 45         transistors
Phase margin of all loops at the gate      0 and 20 mA, 1.6 and 1.95 V               59.4     59.4     158.9      deg   ≥ 45         transistors
Reference-step overshoot                   10 mV step, 0 and 20 mA                   0        0        0          %     ≤ 5          transistors
Quiescent current                          0 mA, bias reference included             −        64.2     −          µA    ≤ 150        transistors
Start-up peak                              10 µs and 1 ms ramps, 0 and 20 mA         1399.1   1434.4   1449.0     mV    ≤ 1470       transistors
Start-up settling into ±15 mV              10 µs and 1 ms ramps, 0 and 20 mA         0        0.22     2.2        µs    ≤ 200        transistors
Recovery peak from 1.3 V                   0 and 20 mA, 10 µs ramp's slew            1399.0   1401.5   1405.3     mV    ≤ 1470       transistors
Recovery peak from 1.3 V, 30 seeds         0 mA, every corner                        1392.4   −        1425.6     mV    ≤ 1470       transistors
Peak after a supply interruption           10 µs edges, 20 µs to 1 ms at 0 V [2]     1402.8   1434.9   1449.2     mV    ≤ 1470 (own) transistors
Settling after a supply interruption       10 µs edges, 20 µs to 1 ms at 0 V [2]     0        0.23     2.2        µs    ≤ 200 (own)  transistors
Peak after an interruption to 0.1-0.3 V    10 µs edges, 20 µs at 0.1 to 0.3 V [2]    1402.8   1435.3   1447.2     mV    ≤ 1470 (own) transistors
Settling after interruption to 0.1-0.3 V   10 µs edges, 20 µs at 0.1 to 0.3 V [2]    0        0.26     2.1        µs    ≤ 200 (own)  transistors
Release 20 mA to 0, highest output         1.6 and 1.95 V, 1 µs edge                 1426.5   1439.3   1449.0     mV    ≤ 1470       transistors
Release 20 mA to 0, lowest output          1.6 and 1.95 V, 1 µs edge                 1387.8   1390.9   1395.5     mV    ≥ 1385       transistors
Release 20 mA to 0, highest, 30 seeds      corner's input, every corner              1414.5   −        1457.9     mV    ≤ 1470       transistors
Release 20 mA to 0, lowest, 30 seeds       corner's input, every corner              1384.9   −        1403.8     mV    ≥ 1385 [1]   transistors
Load step 0 to 20 mA, lowest output        1.6 and 1.95 V, 1 µs edge                 1269.1   1285.0   1309.4     mV    ≥ 1320 (aim) transistors
Input step 1.6 to 1.95 V, highest output   0 and 20 mA, 1 µs edge                    1431.1   1454.3   1460.9     mV    ≤ 1470       transistors
Input step 1.95 to 1.6 V, lowest output    0 and 20 mA, 1 µs edge                    1340.6   1353.1   1370.3     mV    ≥ 1320 (own) transistors
Settling after any step into ±15 mV        loads and inputs as above                 0.78     4.2      5.0        µs    ≤ 200        transistors
Undershoot, 2 to 20 mA step                1.8 V, 1 µs edges                         33.5     44.1     56.0       mV    ≤ 80 (aim)   transistors
Undershoot, 2 to 20 mA step                1.8 V, 1 µs edges                         32.3     42.3     54.6       mV    ≤ 80 (aim)   model
PSRR at 100 kHz                            1.8 V, 20 mA                              21.3     23.1     24.9       dB    ≥ 30 (aim)   model
Model PSRR at 1 kHz against transistors    1.8 V, 20 mA                              0.52     0.54     1.51       dB    ≤ 2          both
Model phase margin                         0 and 20 mA, 1.8 V                        55.8     56.9     60.4       deg   ≥ 45 (own)   model
========================================== ========================================= ======== ======== ========== ===== ============ ===========

"Aim" marks a stretch row, which is printed and gates nothing, and "own" a
row of the project beside the specification's. [1] Missed in 2 of 150 seeds
and listed (section 12). [2] With EN tied to VIN the input falls from
regulation to 0 V in 10 µs, stays there for 20 µs, 200 µs or 1 ms and
returns in 10 µs, or falls to 0.1 V, 0.2 V or 0.3 V and stays there for 20
µs, at 0 and 20 mA, and the figures count from its return (section 8). The
rows over 30 seeds ran with the three drawn blocks extracted; the draw with
every block a schematic was not run again on this netlist.

7 Typical characteristics
-------------------------

Each curve is drawn by ``make datasheet`` (tools/datasheet.tcl) from the same
sign-off run, and its caption in the picture says how it was made. Curves of
the transistors are the sign-off run's own decks, replayed with one line that
writes the waveform; the generator checks that each replay prints the same
figures as the sign-off run.

7.1 Supply rejection. PSRR of the model and of the transistors at every
corner, 1.8 V input and 20 mA, for nominal devices. The dip near 1 kHz is
where the CA's own supply current cancels the residual of the main loop.
Mismatch breaks that cancellation and lowers the rejection near 1 kHz by
tens of decibels; the curves and the figures of section 6 do not show it.

.. image:: img/ds_psrr.png

7.2 Loop gain. The return ratio of every loop together at the pass gate, at
0 mA and 20 mA, 1.6 V input, typical.

.. image:: img/ds_loop.png

7.3 Load steps. The model's family (2 mA and 0 mA against 20 mA, both ways,
1 µs edges) beside the transistors' 2 mA to 20 mA step, typical, 1.8 V.

.. image:: img/ds_loadsteps.png

7.4 Line steps. Input steps between 1.6 V and 1.95 V in 1 µs at 0 mA and
20 mA, typical.

.. image:: img/ds_linesteps.png

7.5 Start-up at the 10 µs and 1 ms input ramps, 0 mA and 20 mA, typical.

.. image:: img/ds_startup.png

7.6 Recovery from dropout, input from 1.3 V at the 10 µs ramp's slew.

.. image:: img/ds_recovery.png

7.7 Output against input through dropout at 20 mA, every corner.

.. image:: img/ds_dropout.png

7.8 Output over 30 mismatch seeds, 1.6 V input, 20 mA, slow_cold.

.. image:: img/ds_histogram.png

8 Power-down and wake-up
------------------------

husreg regulates while EN is high. EN drives an input stage with hysteresis
in husreg_mode, whose outputs act at once on four switches. With EN low the
pass gate is held at VIN, PBIAS is pulled to VIN, IBIAS is shorted to VSS so
that every mirror is off, and an nfet discharges VOUT. The reference current
into IBIAS then flows to VSS inside husreg and is not part of the current
into VIN.

When EN rises the switches open, and a hold signal (HOLD) stays high for
9 µs to 15 µs and then falls over 15 µs to 25 µs. While HOLD is high, VREFV
is held at VREF, the CA is frozen, a sink of 0.3 mA to 0.6 mA loads VOUT, and
the sink of the EA's rise path is held off so that it does not fight the
rise. The release of the hold is the slow step between 15 µs and 30 µs in the
curve below.

With EN tied to VIN, a supply that returns after an interruption is reset
by its own rise: early in the ramp VREFV is emptied and the delay restarted,
whatever charge the interruption left on them, and HOLD rises with VIN from
about 1 V, so that the restart runs as a start-up from zero. Section 6 gives
the peak and settling after interruptions to 0 V of 20 µs to 1 ms and to
0.1 V to 0.3 V of 20 µs.

The hold covers a wake-up from EN with VIN and VREF settled and, with EN
tied to VIN, a start-up from zero whose input ramp takes up to about 30 µs
and a return of the supply with 10 µs edges from a residual of up to 0.3 V,
and from 0.4 V where VREF falls with the supply, as from a reference on the
same supply. With VREF held at 0.7 V through the interruption, a return from
0.4 V peaks at 1464.4 mV at fast_hot, 5.6 mV under the start-up peak limit,
and one from 0.42 V at 1488.6 mV, above it. In runs by hand of the start-up
bench at five corners, whose VREF falls with the supply, a return from
0.5 V peaks at up to 1513.9 mV at the fast corners, and a return from
0.6 V, or one that takes 30 µs at fast_cold, meets the fight described next
(the power-down note, section 4.3). The hold does not cover slower input
ramps, a recovery from dropout or a VREF that rises after the output is up.
There the sink of the EA's rise path reads the intended rise of the output
as an overshoot and fights the EA, and the input can draw several times the
full load for tens of microseconds, while the output still rises to
1.400 V. In runs of the start-up bench by hand at typical (bias, CA and
divider extracted, the other blocks as schematics), the input current
peaked at 99.1 mA with a 100 µs input ramp from zero, at 22.5 mA with a
300 µs one and at 0.1 mA with a 1 ms one, all at no load (a 30 µs ramp
draws 0.3 mA); at 88.5 mA in a recovery from dropout at 20 mA, above 40 mA
over a span of 13 µs; and at 113.3 mA, above 40 mA over a span of 71 µs,
with VREF rising from 0 V to 0.7 V in 100 µs, 100 µs after VIN at no load.
The output peaked at 1404.1 mV at most in those runs at no load. Raising
EN only once VIN and VREF have settled avoids this.

VREF supplies the charge of VREFV (29.2 pF) whenever a start-up or a
return refills it: in the start-up bench, with VREF behind 10 kΩ, it dips
to 0.23 V at worst (fast_cold, from zero) for 2 µs to 3 µs and is back at
0.7 V by the time the output reaches the band (runs by hand at five
corners).

The table gives the least and the greatest figure over the five corners, and
Typ the worst figure at typical over the row's conditions, from the same
sign-off run as section 6, with husreg_bias, husreg_ca and husreg_div
extracted and husreg_ea, husreg_pass and husreg_mode as schematics. Every
limit is a row of the project's own, named in the Row column. EN edges take
10 ns, and EN falls or rises 10 µs into a run of 220 µs.

================================== =================================== ====== ====== ====== ==== =========== =========================
Parameter                          Conditions                          Min    Typ    Max    Unit Limit       Row
================================== =================================== ====== ====== ====== ==== =========== =========================
EN rising threshold                EN ramp from 0 V to VIN in 40 µs    0.841  0.898  0.949  V    0.4 to 1.2  en_rise_high, en_rise_low
EN falling threshold               EN ramp from VIN to 0 V in 40 µs    0.521  0.685  0.764  V    0.4 to 1.2  en_fall_high, en_fall_low
EN hysteresis                      rising minus falling threshold      137.7  213.0  362.1  mV   ≥ 50        en_hysteresis
Current into VIN, EN low           0 mA, 160 to 210 µs after EN falls  0.0015 0.0024 0.206  µA   ≤ 1 typical powerdown_current_typical
                                                                                                 ≤ 10        powerdown_current
Current into IBIAS, EN low         as above, 5 µA source               5.158  5.179  5.194  µA   −           printed, no row
Output 200 µs after EN falls       0 mA                                0.0007 0.0011 0.119  mV   ≤ 50        powerdown_discharge
Wake-up settling into ±15 mV       0 mA                                1.89   3.08   5.93   µs   ≤ 50        wakeup_settle
Wake-up settling into ±15 mV       20 mA                               1.38   2.38   4.68   µs   ≤ 50        wakeup_settle
Wake-up peak                       0 mA                                1410.5 1413.4 1423.2 mV   ≤ 1470      wakeup_peak
Wake-up peak                       20 mA                               1412.1 1413.3 1425.4 mV   ≤ 1470      wakeup_peak
Wake-up peak, 30 seeds             0 and 20 mA, slow_cold and slow_hot 1402.9 −      1442.1 mV   ≤ 1470      wakeup_peak_mismatch
Wake-up settling, 30 seeds         0 and 20 mA, slow_cold and slow_hot 2.02   −      31.1   µs   ≤ 50        wakeup_settle_mismatch
EN low for 1 µs, highest output    0 and 20 mA                         1410.0 1413.2 1423.2 mV   ≤ 1470      en_pulse_peak
EN low for 1 µs, least VIN current 0 and 20 mA                         −0.051 0.220  2.45   µA   ≥ −1        en_pulse_backflow
EN falling, highest output         0 and 20 mA                         1399.0 1400.1 1400.1 mV   ≤ 1470      en_fall_peak
EN falling, least VIN current      0 and 20 mA                         0.0012 0.0022 0.206  µA   ≥ −1        en_fall_backflow
Range over the last 50 µs          any EN event, 0 and 20 mA           0      0.012  0.013  mV   ≤ 2         \*_late_range
================================== =================================== ====== ====== ====== ==== =========== =========================

The greatest current into VIN with EN low is at fast_hot, and most of it is
the leakage of the pass array, about 0.1 nA per µm of width at L = 0.18 µm.
The wake-up peak and settling are greatest at slow_cold for both loads. A
negative current into VIN means that charge flows back out of the pin, here
the EN input's gate charge on EN's rising edge.

8.1 Wake-up from EN at every corner, 0 mA and 20 mA. The curve comes from the
same run of the enable testbench, replayed by ``make datasheet``. Time runs
from EN crossing half of VIN.

.. image:: img/ds_wakeup.png

9 Behavioural model
-------------------

model/husreg.va has the ports of husreg and follows the block diagram: a
limited EA transconductance into the gate with Cm to VOUT, a limited CA
transconductance into its capacitor with the window clamp, the pass device
as a fitted I(VSG, VSD), the divider, the EA's transient path (the fall
path's gate pull-down and the rise path's sink from VOUT, each beyond its
dead zone) and the dropout detector as they act at limits. Every parameter
is taken at each corner
from runs of the blocks themselves by benches/model.tcl. The design note on
the model (doc/husreg_model.rst) lists the runs and the per-corner
comparison.

The table compares the model with the transistors at 1.8 V and 20 mA, from
the model bench of the same sign-off run.

========== ============ ============ ====== ============ ============ ============ ============ ============ ============ ========= =========
Corner     PSRR 1 kHz   PSRR 1 kHz   Error  PSRR 100 kHz PSRR 100 kHz 2→20 mA      2→20 mA      0→20 mA      0→20 mA      PM 0 mA   PM 20 mA
           model (dB)   trans. (dB)  (dB)   model (dB)   trans. (dB)  model (mV)   trans. (mV)  model (mV)   trans. (mV)  model     model
========== ============ ============ ====== ============ ============ ============ ============ ============ ============ ========= =========
typical    94.00        95.23        1.23   22.12        22.45        47.52        48.95        103.46       110.04       60.03°    88.45°
slow_cold  94.93        95.93        1.01   23.01        23.35        37.42        39.10        87.36        91.10        60.83°    88.47°
slow_hot   90.33        90.39        0.06   20.96        21.12        57.03        59.46        120.31       130.45       56.78°    88.52°
fast_cold  89.59        88.81        0.78   23.25        23.84        38.46        39.17        89.28        93.00        65.25°    88.29°
fast_hot   80.70        80.68        0.02   21.36        21.49        52.01        56.24        111.35       124.87       61.90°    88.41°
========== ============ ============ ====== ============ ============ ============ ============ ============ ============ ========= =========

The columns 2→20 mA and 0→20 mA are the undershoots of those load steps with
1 µs edges, each from the level before the step.

10 Layout
---------

The correction amplifier (32,275 µm²) and the divider (8,871 µm²) are drawn
in common centroid with dummies, and the bias block (782 µm²) beside them.
Each passes DRC, LVS and extraction in its own sign-off configuration. The
error amplifier, the pass array and the top level are not drawn.

.. image:: img/husreg_ca.png

.. image:: img/husreg_div.png

11 Changes from the published design
------------------------------------

Three changes are made to the regulator of the cited paper (section 3).

* The input is capped at 1.95 V, because the pass device is pfet_01v8, a
  1.8 V device.
* The load is scaled to 20 mA.
* The forward body drive of the pass device is dropped. A forward-biased
  n-well under a 20 mA device invites latch-up and leakage when hot, so the
  n-well stays at the input. The correction loop, which is the technique
  that the design carries, does not depend on it.

12 Verification status
----------------------

``signoff run signoff/husreg.toml`` ends SIGNOFF OPEN: every binding row of
the specification is met at every corner, and every item that fails is on
signoff/pending. The open items are:

* The lowest output after a 20 mA release over 30 seeds, an own row: 1384.9 mV
  at fast_hot in 2 of 150 seeds against 1385 mV. It was met before the pass
  array went to L = 0.18 µm for the power-down current, and the correction
  amplifier's freeze, which leaves it part of its transconductance with RUN
  low, sets it. Five attempts are recorded.
* The 6σ rule for parts that switch, for two parts: the CA's window clamp
  keeps 3.7σ at its top edge and 4.1σ at its bottom edge over 30 seeds, and
  the rise dead zone of the EA's transient path 2.3σ. Every seed keeps a
  positive margin.
* The transient path's gate pull-down on a single 20 mV fall in 100 ns is
  below 0.001 µA against 20 µA; a fall of 100 mV gives 106 µA within the edge.
* Stretch rows missed: PSRR at 100 kHz (21.3 dB model, 21.7 dB transistors,
  against 30 dB) and the lowest output after a 0 to 20 mA step (1269.1 mV
  against 1320 mV).
* The light-load range (LP), not built yet.
* The planted fault in logic, because husreg has no logic.

Not done: the EA, the pass array, the mode block and the top level are not
drawn, so their wire loads are estimates; extraction is capacitance only;
noise is not run.
