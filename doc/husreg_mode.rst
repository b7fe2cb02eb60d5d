.. ============================================================================
.. husreg_mode.rst    power-down and wake-up design note
.. ============================================================================

husreg power-down and wake-up
=============================

1 Design
--------

husreg_mode holds the regulator's power-down pin EN and every switch that
acts on it. EN is a static CMOS level on VIN from the chip's control logic,
high for on. While EN is high every switch in the block is open and it draws
no current, so the regulator works as without it. While EN is low the pass
gate is held at VIN, the bias is off, VOUT is discharged, VREFV is held at
VREF and the wake-up delay is reset, so that a wake-up from EN always starts
from the same state. With EN tied to VIN a supply that returns after an
interruption finds a state of its own: early in the input's rise VREFV is
emptied and the delay reset, whatever charge they kept, and the start-up
then runs as one from the all-zero state (section 4.3). The block has no
clock and no logic beyond the EN input's inverters.

On wake-up the power-down switches open within a few nanoseconds, the bias
lines come up within about 0.5 µs, and the main loop brings VOUT into
1.400 V ± 15 mV within 6 µs at every corner. A hold signal, HOLD, stays high
for about 10 µs more and then falls slowly. While HOLD is high the correction
amplifier is frozen with VREFV at VREF, the transient path's rise detector is
held at rest, and a sink from VOUT takes up the pass device's excess current.
The correction amplifier therefore starts to integrate only once the main
loop regulates (husreg architecture, section 4.5, parts that switch).

The table lists the block's ports.

======= ========= =====================================================
Port    Direction Function
======= ========= =====================================================
VIN     supply    input, n-wells of every pfet
VSS     ground    ground and substrate
EN      input     power-down pin, high = on
VOUT    inout     discharged while EN is low, hold sink while HOLD is high
GATE    output    pass gate, held at VIN while EN is low
IBIAS   inout     bias reference node, shorted to VSS while EN is low
PBIAS   inout     pfet bias line, pulled to VIN while EN is low
VREF    input     reference, the hold level of VREFV
VREFV   inout     correction amplifier's output, held at VREF while HOLD is high,
                  emptied early in a return of the supply
RUN     inout     correction amplifier's freeze, held low while HOLD is high
HOLD    output    to the error amplifier, holds its rise path at rest
======= ========= =====================================================

2 EN input
----------

EN drives a CMOS input with hysteresis (MPE1, MPE2, MNE2, MNE1, with the
feedback devices MPF and MNF) and two inverters, which give ``on`` (high
while EN is high) for the pfet switches and ``off`` for the nfet switches.
The input devices are 0.42/0.35 µm, so that the gate charge that a 10 ns EN
edge moves through the VIN pin stays below 1 µA. The feedback devices are
long (0.42/3 µm) to keep the hysteresis between about 140 mV and 360 mV. EN
drives only gates, so its DC input current is zero.

The table gives the thresholds from the en_input bench, in which EN ramps
from VSS to VIN and back over 40 µs each way (``signoff sim
signoff/husreg.toml en_input`` at five corners, EA, pass array and this
block as schematics, bias, CA and divider extracted).

========= ====== ============= ============== ==========
Corner    VIN    rising        falling        hysteresis
========= ====== ============= ============== ==========
typical   1.8 V  0.897 V       0.686 V        211.5 mV
slow_cold 1.6 V  0.883 V       0.521 V        362.1 mV
slow_hot  1.6 V  0.841 V       0.643 V        197.6 mV
fast_cold 1.95 V 0.949 V       0.698 V        250.3 mV
fast_hot  1.95 V 0.901 V       0.764 V        137.1 mV
========= ====== ============= ============== ==========

Both thresholds stay between 0.4 V and 1.2 V with at least 121 mV to spare.

3 Power-down
------------

The table lists the switches that act while EN is low, with the reason for
each size.

====== ========== ========= ===================================================
Device Type       W/L (µm)  Reason
====== ========== ========= ===================================================
MPG    pfet       2/0.15    holds the pass gate at VIN against the EA's and the
                            fall path's pull-down as the bias collapses
MPP    pfet       0.42/0.5  pulls PBIAS to VIN, so every pfet mirror is off
MNI    nfet       1/0.5     shorts IBIAS to VSS and takes the 5 µA reference
                            current, so every nfet mirror is off
MNO    nfet       2/0.5     discharges VOUT and holds it within a few
                            millivolts of VSS against the pass array's leakage
MPR    pfet       0.42/0.5  resets the wake-up delay: holds its node at VIN
====== ========== ========= ===================================================

The reference upstream keeps its current while husreg is off, so IBIAS
still takes about 5.2 µA. The current into the VIN pin alone is the leakage
of the pass array, whose gate is at VIN, plus that of the off mirrors and
the EN input. The table gives it 200 µs after EN falls at no load, with the
IBIAS current beside it (``signoff sim signoff/husreg.toml enable``, as in
section 4.1).

========= ================ ============ ===================
Corner    into VIN         into IBIAS   VOUT after 200 µs
========= ================ ============ ===================
typical   0.0024 µA        5.18 µA      0.001 mV
slow_cold 0.0015 µA        5.16 µA      0.001 mV
slow_hot  0.0104 µA        5.16 µA      0.009 mV
fast_cold 0.0022 µA        5.19 µA      0.001 mV
fast_hot  0.206 µA         5.19 µA      0.119 mV
========= ================ ============ ===================

The pass array dominates at fast_hot. At L = 0.15 µm the kit's pfet_01v8
leaks about 27 nA per µm of width there with 1.9 V across it, which gave
43 µA for the 1.6 mm array against the 10 µA limit. The array is therefore
drawn at L = 0.18 µm, where the same model leaks about 0.1 nA/µm, and widened
to 1.92 mm to keep its on-resistance (design failure note 37). MNO holds
VOUT at 0.12 mV at fast_hot.

4 Wake-up
---------

4.1 Order of release
~~~~~~~~~~~~~~~~~~~~

When EN rises the switches of section 3 open at once. IBIAS charges the
nfet mirrors' gates from VSS in about 0.2 µs, and the error amplifier pulls
the pass gate down from VIN. VOUT rises at about 1 V/µs and the main loop
brings it into the band while VREFV is still held at VREF.

The delay is set by MND, a 0.42/2.5 µm copy of the IBIAS diode of 0.16 µA
(slow_hot) to 0.30 µA (fast_cold), which discharges CD (about 2 pF, between
the delay node dly and VIN) from VIN; MPR holds dly at VIN while EN is low. When dly has fallen to the
switching point of the inverter MPX/MNX (0.42/1 µm), its output x rises and
turns MPH off, and HOLD falls, but only through MNH and MNS, a 0.42/8 µm copy
of the IBIAS diode of about 0.1 µA, into CH (about 0.8 pF). MPH (1/0.5 µm)
raises HOLD with VIN whenever x is low, from an input of about 0.9 V on.
HOLD therefore falls over 15 µs to 25 µs, and its loads release in the order
of their thresholds:

1. MNV (1/0.5 µm) stops holding VREFV at VREF once HOLD falls below about
   VREF plus one threshold, near 1.2 V.
2. MNK (2/1 µm), the hold sink of 0.3 mA to 0.6 mA from VOUT, tapers off as
   HOLD falls. It takes up the pass device's excess current while the rise
   path is held, which would otherwise overshoot by up to 75 mV at the end of
   a fast input ramp with EN tied to VIN (design failure note 38). A fast
   release of the sink was itself a load release of 0.5 mA and raised the
   wake-up peak to 1490 mV, hence the starved fall of HOLD.
3. MNR (0.42/0.5 µm) releases RUN last, below about 0.5 V, and the
   correction amplifier starts to trim the error amplifier's offset.

In the error amplifier, HOLD drives MNGH, which ties the rise detector's gate
gr to its rest level vbr, and MNXH, which holds the sink's gate nx low.
Without them the detector reads the intended rise of VOUT as an overshoot
and the sink fights the error amplifier for 30 µs to 150 µs with up to
120 mA (design failure note 36). Because gr rests at vbr rather than at VSS,
the detector is armed as soon as HOLD falls.

The table gives the times from EN crossing half of VIN, at no load, from the
enable bench (``signoff sim signoff/husreg.toml enable`` at five corners, EA,
pass array and this block as schematics, bias, CA and divider extracted); the
delay node, HOLD and RUN are read from the same runs replayed by hand with
their waveforms written, and MND's current from dly's slope and CD. At
20 mA the output enters the band 0.5 µs to 1.3 µs earlier and the hold times
are the same.

========= ======= ========== ========== ========== ========= ==========
Corner    in band peak       delay node VREFV      RUN       HOLD below
                             at VIN/2   released   released  0.1 V
========= ======= ========== ========== ========== ========= ==========
typical   3.1 µs  1413.4 mV  8.8 µs     18.3 µs    24.8 µs   31.7 µs
slow_cold 5.9 µs  1423.2 mV  9.9 µs     19.1 µs    26.2 µs   36.4 µs
slow_hot  4.5 µs  1419.6 mV  10.6 µs    19.8 µs    28.9 µs   38.8 µs
fast_cold 2.8 µs  1410.5 mV  6.8 µs     14.8 µs    19.3 µs   24.0 µs
fast_hot  1.9 µs  1412.2 mV  7.6 µs     16.6 µs    22.6 µs   27.4 µs
========= ======= ========== ========== ========== ========= ==========

VREFV is released at least 11.8 µs after the output has entered the band at
every corner. The input current peaks at 0.34 mA to 0.62 mA at no load
during the rise.

4.2 Over seeds
~~~~~~~~~~~~~~

`make wakeup-corners` runs the wake-up at all five corners and both loads and
records the two worst in signoff/wakeup_corners.txt: slow_cold (highest peak
and longest settling) and slow_hot (next highest peak). Over 30 seeds at
those two corners and both loads the peak is at most 1442.1 mV (slow_cold,
no load) and the settling at most 32.0 µs (slow_cold, no load), against
1470 mV and 50 µs (same run as the table above). The settling over seeds is
longer than at the nominal corner because the output is held at twice VREF
plus the error amplifier's offset until VREFV is released, and the
correction amplifier removes that error only after about 15 µs to 20 µs.

`make wakeup-seeds` runs the same over 30 seeds at the three input levels
(1.6 V, 1.8 V and 1.95 V at both corners) and at EN edges of 1 µs and 10 µs,
and records the wake-up rows in doc/records/. Its last run met every row:
over the input levels the peak is at most 1442.1 mV and the settling at most
36.5 µs (slow_cold, 1.95 V, no load), and over the edges 1442.1 mV and
37.4 µs (slow_cold, 10 µs edge, counted from the edge's start), against
1470 mV and 50 µs.

4.3 Return of the supply
~~~~~~~~~~~~~~~~~~~~~~~~

With EN tied to VIN, EN falls with the supply and husreg_mode never sees EN
low. Through an interruption each node can only fall to about a junction
drop above what is left on VIN, so a supply that does not discharge to 0 V
leaves charge behind: after 20 µs at 0.2 V VREFV kept 0.68 V, and x, high
in regulation, keeps 0.4 V to 0.7 V. Started from that state the EA aimed at
1.4 V while VIN was still below it and drove the pass gate to about 0.1 V,
and the output followed VIN past 1.4 V, up to 1526.0 mV at typical (design
failure note 44).

A return is therefore reset by the input's rise itself. CZ lifts z with VIN
from the level VIN fell to. While z is high, MNZ empties VREFV into zb,
which MNZB holds at VSS, and MPRZ holds the delay node at VIN, so MNX pulls
x low and MPH raises HOLD with VIN from about 1 V. Once HOLD has risen,
MNZH pulls z down, zb returns to VIN, and the start-up goes on as one from
the all-zero state: MNV brings VREFV up behind HOLD as the output rises,
and the delay runs from VIN. VREF supplies VREFV's charge of about 20 pC as
MNV refills it, as in any start-up from zero, but now in a shorter time:
VREFV is held empty until z falls, and while HOLD rises and z falls part of
MNV's current flows on through MNZ. The bench's VREF, behind its 10 kΩ,
dips to 0.23 V at worst over the five corners (fast_cold, from zero; 0.42 V
before this reset, when MNV filled VREFV gradually as HOLD rose) for 2 µs
to 3 µs, and is back at 0.7 V by the time the output reaches the band (runs
by hand of the start-up deck, from zero and after 0.3 V). MNZQ1 and MNZQ2
hold z at VSS while x is high, in regulation and after the delay, and MNZH
while HOLD is high, with EN low and during the hold. A wake-up from EN
does not move VIN, so z stays at VSS (the enable bench at five corners
gives the figures of the former circuit within 0.5 mV), and the input step
of 0.35 V in 1 µs lifts it by 0.1 V at fast_hot (the steps bench replayed
by hand), far below MNZ's threshold.

====== ============ ========= ====================================================
Device Type         W/L (µm)  Reason
====== ============ ========= ====================================================
CZ     MIM          30 × 30   about 1.8 pF from z to VIN, some 15 times the gates
                              on z, so that z follows a rising VIN
MNZ    nfet lvt     16/0.5    empties VREFV (29.2 pF) within about 1 µs at a z of
                              0.4 V to 0.8 V; its source zb sits at VIN whenever z
                              is low, so it leaks nothing onto VREFV
MNZB   nfet lvt     8/0.5     takes MNZ's current to VSS while z is high
MPZB   pfet         0.42/2    holds zb at VIN while z is low; weak, so that zb
                              falls early
MPRZ   pfet         0.42/0.5  holds the delay node at VIN while zb is low, as MPR
                              does while EN is low
MNZQ1, nfet         0.42/8    hold z at VSS while x is high; two long devices in
MNZQ2               each      series, so that the charge x keeps through an
                              interruption does not hold z down
MNZH   nfet         0.42/8    ends z once HOLD has risen
====== ============ ========= ====================================================

MNZ's source is zb rather than VSS because a conductance from VREFV to VSS
is an offset that the CA must supply through its 3.6 µS: with the source at
VSS, MNZ leaked 0.25 nA at fast_hot and lowered the lowest output after a
load release by 0.11 mV to 0.16 mV in each of 30 seeds.

The restart rows take the input from regulation to 0 V in 10 µs, hold it
there for 20 µs, 200 µs or 1 ms and return it in 10 µs; the residual rows
take it to 0.1 V, 0.2 V or 0.3 V for 20 µs; both at 0 and 20 mA. The table
gives the worst peak of each set and the start-up from the all-zero state
with the same 10 µs ramp beside it (``signoff sim signoff/husreg.toml
startup`` at five corners, as in section 4.1).

========= ============= ============= ============= ================
Corner    restart peak  residual peak from zero     settling, either
========= ============= ============= ============= ================
typical   1434.9 mV     1435.3 mV     1434.4 mV     0.26 µs
slow_cold 1411.0 mV     1411.0 mV     1411.0 mV     2.15 µs
slow_hot  1411.2 mV     1411.3 mV     1411.2 mV     1.56 µs
fast_cold 1442.4 mV     1440.7 mV     1442.3 mV     0.26 µs
fast_hot  1449.2 mV     1447.2 mV     1449.0 mV     0.36 µs
========= ============= ============= ============= ================

The restart no longer depends on what the interruption left: at every
corner its peak lies within 2 mV of the start-up from zero. The highest
peaks are at no load; with 20 mA every case stays at or below 1425.2 mV,
and every run ends within 1399.0 mV to 1400.0 mV.

The rows have no mismatch seeds. Run over the 30 seeds of the recovery row
at every corner (no load, 20 µs at 0 V and at 0.2 V, ``signoff sim`` of the
start-up bench with 30 samples), the restart peaked at 1468.8 mV at worst
(fast_hot, 0 V), 1464.8 mV after 0.2 V, settled within 30.2 µs (slow_cold)
and ended within 1392.4 mV to 1407.1 mV; with 20 mA the same seeds peaked
at 1441.9 mV at worst (fast_hot, 0 V), settled within 27.6 µs and ended
within 1391.5 mV to 1406.3 mV. The start-up bench prints no range late in
the run, so none was taken. The settling over seeds is that of a wake-up
(section 4.2): the output waits at twice VREF plus the EA's offset until
VREFV is released.

Which returns the hold covers. Runs by hand of the start-up deck at five
corners, no load, in signoff's run folders with its ngspice settings. The
deck's VREF falls with the supply below 1 V (0.7 V times VIN, behind
10 kΩ), as from a reference on the same supply, and its IBIAS likewise:

* 10 µs edges to a residual of up to 0.4 V: covered at every corner, peak
  at most 1449.2 mV, the input drawing under 1 mA.
* The same returns with VREF held at 0.7 V through the interruption, at 0
  and 20 mA (the deck's run folders with VREF's source made constant):
  from 0.1 V to 0.3 V covered at every corner, peak at most 1447.2 mV; from
  0.4 V covered at four corners (at most 1435.5 mV), while fast_hot peaks
  at 1464.4 mV, 5.6 mV under the limit, and at 1488.6 mV from 0.42 V.
  With IBIAS also held at 5 µA, fast_hot peaks at 1441.3 mV from 0.4 V and
  1484.2 mV from 0.42 V; there the input's rise lifts z to 0.57 V from
  0.35 V, 0.52 V from 0.4 V and 0.50 V from 0.42 V, and VREFV falls only
  to 0.24 V, 0.46 V and 0.52 V. While HOLD is high MNV joins VREFV to VREF
  and MNZ empties it while z is high; with VREF held the two work against
  each other, and from a higher residual VREFV keeps more charge into the
  restart. The hold is therefore stated for residuals of up to 0.3 V in
  general, and up to 0.4 V where VREF falls with the supply.
* 10 µs edges to 0.5 V: peaks of 1503.6 mV (fast_hot) and 1513.9 mV
  (fast_cold); the other corners stay at or below 1452.5 mV. At 0.6 V the
  rise path's sink fights the EA with 22 mA to 47 mA at the four outer
  corners, and the output peaks at 1463.7 mV at typical.
* A return in 30 µs from 0.2 V: covered at four corners (peak at most
  1448.5 mV); at fast_cold the sink fights with 86.1 mA. Returns in 100 µs
  or 300 µs: the sink fights with up to 43.1 mA and 10.0 mA, and in 1 ms
  the input draws 0.1 mA, as in start-ups from zero with such ramps
  (datasheet, section 8). The output peaks at 1405.8 mV at most in these.
* A start-up from zero with a 30 µs ramp, at 0 and 20 mA: covered at every
  corner (peak at most 1442.8 mV, the input drawing at most 0.6 mA above
  the load), because the delay now starts from VIN of about 1 V; with the
  former husreg_mode the sink fought there with 79 mA to 194 mA.

5 EN events while running
-------------------------

A 1 µs low pulse of EN while running discharges VOUT through MNO and the
load and then wakes husreg as above. EN falling under load holds the gate at
VIN and lets the load and MNO discharge VOUT. The table gives the worst over
five corners at 0 mA and 20 mA (same run as section 4.1).

=================================== ============ ===========================
Figure                              worst        corner
=================================== ============ ===========================
highest output, 1 µs pulse          1423.2 mV    slow_cold, 20 mA
least current into VIN, 1 µs pulse  −0.051 µA    fast_cold, 20 mA
range over the last 50 µs, pulse    0.013 mV     fast_hot, slow_hot
highest output, EN falling          1400.1 mV    fast_hot, no load
least current into VIN, EN falling  0.0012 µA    slow_cold, 20 mA
=================================== ============ ===========================

The least current into VIN is set by the gate charge of the EN input on the
pulse's rising edge. The bench integrates with Gear's method, because the
trapezoidal rule rings on the switch drivers' nanosecond edges and shows
±15 µA at the pin that no charge carries (design failure note 39).

6 Not covered
-------------

EN is not simulated with an edge slower than 10 µs or held between its
thresholds for long, and the block is not drawn. The rows take supply
interruptions to 0 V and to 0.1 V to 0.3 V, with 10 µs edges; deeper
residuals, slower edges and a VREF held through the interruption were run
by hand only (section 4.3). A dip that leaves about 0.6 V or more on VIN
is not seen as a return: HOLD does not rise, and the rise path's sink can
fight the EA.
