.. ============================================================================
.. husreg_ea.rst    error amplifier design note
.. ============================================================================

husreg_ea error amplifier
=========================

1 Design
--------

husreg_ea drives the pass gate (OUT) from the divider node VFB (INP) against
the correction amplifier's output VREFV (INN). Its input pair is a
pfet_01v8_lvt pair (20/1 µm) with a 6 µA tail and nfet diode loads. Both
diode currents are mirrored 1:1 into OUT, one through a pfet diode at VIN
(pull-up) and one directly (pull-down), so OUT is the only high-impedance node
of the cell. The Miller capacitor Cm (eight 1 pF MIM units, 8 pF) spans the
pass device from OUT to VOUT and sits in this cell, which has a VOUT port.

A replica of the pass device (MPS, 12/0.15 µm, about 1/160 of the pass width
and shorter than its 0.18 µm) in
series with a limiter on PBIAS (MPL) adds a load-dependent current to the
tail. At no load it adds 0.17 µA. At 20 mA it adds 32 µA, where MPL limits it,
so the input pair's transconductance rises from 44 µS to 175 µS and the main
loop crosses over near 1 MHz instead of 0.35 MHz. The second pole at 20 mA
lies above 200 MHz, so the faster loop costs no margin, and the load-step
undershoot and the PSRR at 100 kHz improve.

Fast edges are handled by a transient path that senses the edges of VOUT
through capacitors, on its own tap SENSE, which the top level ties to VOUT.
It is class B with a dead zone on the slope: in regulation its output devices
carry no current and its DC state holds no level of VOUT that mismatch could
cross, so it adds nothing to the loop's small-signal gain. Beyond the dead
zone it acts in two ways.

* The fall path pulls the gate down when SENSE falls. SENSE couples through
  CCF (8 pF) into the source sf of the common-gate nfet MCF, whose gate sits
  at vbn and whose idle current of about 0.5 µA comes from MBF. VIN couples
  into the same node through CCV (2 pF), so a falling input also acts. The
  current of MCF is mirrored (MPXF, MPYF, twice) into nf, where MTF2 sinks
  about 1.8 times the mirrored idle current. The excess flows into the
  minimum diode MNXF and MNYF pulls OUT down with 40 times it. MNYF's source
  returns through CLF (16 pF), which bounds the charge of one pull to about
  8 pC, and MNLF empties CLF between edges.
* The rise path sinks VOUT when SENSE rises. SENSE couples through CCR (6 pF)
  into gr, the gate of MGR, which RBR (1.7 MΩ) holds at the voltage of the
  diode MNBR with a time constant of about 10 µs. MGR therefore responds to
  the rise of VOUT above its own recent value, not to its slope alone, so it
  keeps acting while the gate rises after a load release. Its current is
  mirrored 1:1 (MPXR, MPYR) into nx, where MTR2 sinks about 1.4 times the
  idle current. The excess flows into the long, narrow diode MNXR, and MNYR
  (300/0.15 µm) sinks from VOUT with a W/L about 19000 times MNXR's. MNRN
  pulls RUN low against MPRN's 0.5 µA once the sink passes a few tens of
  microamperes, which freezes the correction amplifier. MNTB, MPTD and MPTB
  add up to about 30 µA to the tail (MNTL caps it), which speeds the gate
  without pulling it in either direction. While husreg wakes, HOLD ties gr
  to vbr (MNGH) and holds nx low (MNXH), because the intended rise of VOUT
  would otherwise hold the sink on for tens of microseconds against the
  amplifier (the power-down note, section 4.1).

MNIF and MNIR let each path hold the other off while it acts, so the fall
of VOUT that the sink causes cannot start a pull-down, and the rise that a
pull-down causes cannot start the sink. The upward action is a sink from
VOUT and never pulls the gate up, but it cannot tell an intended rise of
VOUT from an overshoot. HOLD keeps it off in a wake-up from EN, in a
start-up from zero whose input ramp takes up to about 30 µs and in a return
of the supply with 10 µs edges from a residual of up to 0.3 V, and from
0.4 V where VREF falls with the supply (the power-down note, section 4.3).
In other rises of the output, with input ramps of 100 µs or more, a
recovery from dropout under load or a VREF that rises after the output, the
sink fights the amplifier for tens of microseconds and the input draws
several times the full load (datasheet, section 8). The path draws about
4.2 µA at rest at typical, from the bias lines of MVNS, MBF, MPYF, MPBR, MGR
and MPYR.

A dropout detector moves VREFV to the bottom of the correction amplifier's
window while the EA is saturated. A pfet_01v8 pair with a 1 µA tail compares
the pass gate with VSS (MFA has four times the width of MFB), and its gate-side
current is mirrored 1:1 from INN (MFK). In regulation the gate stays above
0.35 V and MFA carries almost nothing. In dropout the gate falls below about
0.1 V, MFK sinks up to 1 µA from VREFV, which overcomes the correction
amplifier's output current of about 0.2 µA, and the clamp holds VREFV near
VREF − 50 mV. When the input rises again, the EA leaves dropout aiming at about
1.30 V, and the correction amplifier brings VREFV back up as in a start-up
from zero. MFL, a minimum-length nfet held off, bleeds the junction leakage of
MFA at 85 °C, which MFK would otherwise copy onto VREFV.

2 Ports
-------

The ports are listed in netlist order.

======== ========= ===================================================
Port     Direction Function
======== ========= ===================================================
VIN      supply    1.6 V to 1.95 V
VSS      ground    ground and substrate
INP      input     VFB, non-inverting input, gate only
INN      input     VREFV from husreg_ca, gate only
OUT      output    pass gate
VOUT     inout     regulator output, bottom plate of Cm, drain of the sink
PBIAS    input     gate line of the unit pfet source (4/2 µm, 1 µA)
RUN      output    low while the rise path sinks; freezes husreg_ca
NBIAS    input     IBIAS line, gate of the unit nfet sink (2/2 µm, 1 µA)
SENSE    input     the transient path's tap of VOUT, capacitors only
HOLD     input     from husreg_mode, high while husreg wakes; holds the
                   rise path at rest
======== ========= ===================================================

3 Sizes
-------

The table lists the devices and the reason for each size. W and L are in µm.

======== ============== ===== ==== ==== ===========================================
Device   Model          W     L    nf   Reason
======== ============== ===== ==== ==== ===========================================
MT       pfet_01v8      24    2    6    six bias units, 6 µA tail
MPA,MPB  pfet_01v8_lvt  20    1    4    W·L 20 µm², moderate inversion at 20 mA
MNA,MNB  nfet_01v8      8     2    1    diode loads, 16 µm², 0.65 V at 19 µA
MNA2     nfet_01v8      8     2    1    1:1 copy into the pfet diode
MNDN     nfet_01v8      8     2    1    1:1 pull-down
MPD      pfet_01v8      8     1    1    pfet diode at VIN, follows VIN
MPUP     pfet_01v8      8     1    1    1:1 pull-up
CM1..8   cap_mim_m3_1   20    25   −    Cm = 8 pF, kit maximum 30 µm a side
MPS      pfet_01v8      12    0.15 2    pass replica, 6 µm fingers
MPL      pfet_01v8      120   1    12   limits the added tail near 30 to 60 µA
MPRN     pfet_01v8      2     2    1    RUN pull-up, half a unit
MVNS     pfet_01v8      2     2    1    half unit, bias of the common gate
MVN      nfet_01v8      4     8    1    long diode, keeps sf near 0.15 V
CCF1..8  cap_mim_m3_1   20    25   −    8 pF from SENSE, fall coupling
CCV1..2  cap_mim_m3_1   20    25   −    2 pF from VIN, falling input
MCF      nfet_01v8      8     0.15 1    common gate, weak inversion at 0.5 µA
MBF      nfet_01v8      2     4    1    half unit, idle current of MCF
MPXF     pfet_01v8      2     1    1    diode, carries the idle current
MPYF     pfet_01v8      4     1    1    twice MCF into nf
MTF2     nfet_01v8      4     2    1    dead zone, two units, 1.8 times MPYF at rest
MNXF     nfet_01v8      0.42  0.15 1    minimum diode, fast
MNYF     nfet_01v8      16.8  0.15 1    gate pull-down, 40 times MNXF
MNLF     nfet_01v8      8     2    1    four units, empties CLF between edges
CLF1..16 cap_mim_m3_1   20    25   −    16 pF, bounds the charge of one pull
CCR1..6  cap_mim_m3_1   20    25   −    6 pF from SENSE, rise coupling
RBR      res_high_po    0.35  1750 −    1.7 MΩ, about 10 µs with CCR
MPBR     pfet_01v8      2     2    1    half unit
MNBR     nfet_01v8      16    2    1    weak inversion, matched to MGR
MGR      nfet_01v8      16    2    1    gate coupled to SENSE
MPXR     pfet_01v8      2     1    1    diode, carries the idle current
MPYR     pfet_01v8      2     1    1    1:1 into nx
MTR2     nfet_01v8      2     2    1    dead zone, 1.4 times MPYR at rest
MNXR     nfet_01v8      0.42  4    1    narrow, long diode for a large ratio
MNYR     nfet_01v8      300   0.15 60   sink from VOUT, W/L 19000 times MNXR
MNRN     nfet_01v8      8     0.15 1    RUN low while the sink acts
MNTB     nfet_01v8      2     2    1    tail boost from nx
MNTL     nfet_01v8      2     2    1    one unit, caps the boost near 30 µA
MPTD     pfet_01v8      2     0.5  1    diode of the boost
MPTB     pfet_01v8      60    0.5  6    thirty times into the tail
MNIF     nfet_01v8      2     0.15 1    holds the pull-down off while sinking
MNIR     nfet_01v8      2     0.15 1    holds the sink off while pulling down
MNGH     nfet_01v8      0.42  0.5  1    ties gr to vbr while HOLD is high
MNXH     nfet_01v8      0.42  0.5  1    holds nx low while HOLD is high
MFT      pfet_01v8      4     2    1    detector tail, one unit
MFA      pfet_01v8      8     1    4    gate side, four times MFB
MFB      pfet_01v8      2     1    1    reference side, gate at VSS
MFD      nfet_01v8      1     2    1    diode for the MFA current
MFK      nfet_01v8      1     2    1    1:1 sink from INN, at most 1 µA
MFL      nfet_01v8      4     0.15 1    held off, bleeds MFA's leakage
======== ============== ===== ==== ==== ===========================================

4 Pole analysis
---------------

With Cm across the pass device, the main loop at the break between VFB and
the EA's input is, between the dominant pole and the second pole,

   T(s) ≈ β · Gm / (s · Cm) · A_p / (1 + A_p),

where β = 0.5, Gm is the input pair's transconductance and A_p = gm_p · R_out
is the pass stage's gain into the load, the divider and its own output
conductance. The dominant pole is the gate's resistance R_g (the output
conductances of MPUP and MNDN) against the Miller capacitance Cm·(1 + A_p).
The second pole comes from pole splitting,

   p2 ≈ gm_p · Cm / (2π · (C_g·C_L + Cm·(C_g + C_L))),

with C_g the pass gate capacitance and C_L = 100 pF. The right-half-plane zero
lies at gm_p/(2π·Cm), and the diode nodes na, nb and pd give poles at their
gm over their gate capacitance. The table uses the operating point of the
regulator at typical (tt, 1.8 V, 27 °C) on the schematic, printed by
``tclsh tools/blocksim.tcl benches/blocks/husreg_ea_op_tb.spice -corner typical
-param iload=0`` (and ``iload=0.02``); the pass figures are the sum of its
eight instances.

=========================== =============== ===============
Quantity                    0 mA            20 mA
=========================== =============== ===============
Gm (MPB)                    44.2 µS         175 µS
R_g                         2.22 MΩ         593 kΩ
gm_p                        0.42 mS         133 mS
R_out                       13.5 kΩ         28.8 Ω
A_p                         5.7             3.8
C_g                         0.94 pF         1.5 pF
DC loop gain                280 (49 dB)     200 (46 dB)
dominant pole               1.4 kHz         6.9 kHz
crossover                   374 kHz         1.38 MHz
second pole p2              592 kHz         209 MHz
right-half-plane zero       8.4 MHz         2.6 GHz
stage-1 pole (nb)           56 MHz          176 MHz
mirror pole (pd)            96 MHz          258 MHz
phase margin, estimate      55°             above 85°
=========================== =============== ===============

At no load the second pole is the output node, where only the divider's
30 µA sets gm_p, and it is the pole that limits the margin. The crossover was
set by Cm for about 60° there. At 20 mA the output pole is far out and the
crossover can rise with the load-dependent bias. The loop bench (this cell
a schematic, `signoff sim signoff/husreg.toml loop --corner typical`, with the
transient path in place) gives 56.4° to 58.0° at 324 kHz to 339 kHz at no
load, and 84.9° to 86.3° at 0.85 MHz to 1.25 MHz at 20 mA.

The arrangements that design review finding 1 rejected put the dominant
capacitance inside the amplifier or fed VOUT back into stage 1, which leaves
three high-impedance nodes in one local loop. Here the local loop through Cm
holds only the gate, because the stage-1 nodes are diode loads and VOUT is
loaded by 100 pF.

5 Results in the regulator
--------------------------

The figures below are the worst over the five corners of the sign-off run of
the regulator in the last whole run of ``.ci/run`` (``signoff run
signoff/husreg.toml``, with husreg_bias, husreg_ca and husreg_div extracted
and this cell a schematic), read from build/signoff/husreg/spec/table.md. The
steps rows use the steps testbench, with 1 µs edges.

============================================== ========= ========= ================================
Figure                                         Limit     Worst     Where
============================================== ========= ========= ================================
main-loop phase margin, 0 and 20 mA            ≥ 45°     53.8°     typical, 0 mA, 1.95 V
all loops at the pass gate, 0 and 20 mA        ≥ 45°     59.4°     typical, 0 mA, 1.95 V
highest output after a 20 mA to 0 release      ≤ 1470 mV 1449.0 mV slow_hot, 1.6 V
lowest output after a 20 mA to 0 release       ≥ 1385 mV 1387.8 mV fast_hot, 1.6 V
highest output after a 0 to 20 mA step         ≤ 1470 mV 1408.1 mV slow_cold, 1.95 V
highest output after a 1.6 V to 1.95 V step    ≤ 1470 mV 1460.9 mV slow_hot, no load
lowest output after a 1.6 V to 1.95 V step     ≥ 1385 mV 1388.5 mV fast_hot, no load
lowest output after a 1.95 V to 1.6 V step     ≥ 1320 mV 1340.6 mV fast_cold, no load
settling after any step                        ≤ 200 µs  5.0 µs    slow_hot, release, 1.95 V
output range over the last 50 µs, any step     ≤ 2 mV    0.007 mV  fast_hot, 1.6 V to 1.95 V
lowest output after 0 to 20 mA (stretch)       ≥ 1320 mV 1269.1 mV slow_hot, 1.6 V, missed
peak on recovery from dropout at 1.3 V         ≤ 1470 mV 1405.3 mV fast_hot, no load
settling after start-up                        ≤ 200 µs  2.9 µs    slow_cold, 20 mA, 10 µs ramp
phase margin, no load, 30 seeds                ≥ 45°     52.9°     typical, 1.95 V
release highest, 30 seeds                      ≤ 1470 mV 1457.9 mV slow_hot
release lowest, 30 seeds                       ≥ 1385 mV 1384.9 mV fast_hot, missed
recovery peak, 30 seeds                        ≤ 1470 mV 1425.6 mV slow_cold
============================================== ========= ========= ================================

The release's lowest output over the seeds is listed as missed. After a
release the rise path holds VOUT 15 mV to 30 mV high for 2 µs to 4 µs while
the gate rises, and the correction amplifier lowers VREFV by 5 mV to 7 mV in
that time even with RUN low, which the output repeats twice over once the
hold ends (design failure notes 32 and 41). While husreg wakes, HOLD holds
the rise path at rest, and the start-up from zero with EN tied to VIN now
settles within 2.9 µs (130.0 µs before, when the sink held the output
back during the ramp).

6 Transient path
----------------

6.1 Why a path on the edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At no load the pass device carries only the divider's 30 µA, and a 0 to
20 mA step needs 0.3 V to 0.4 V more VSG. Cm couples about 0.8 of a fall of
VOUT onto the gate, and the input pair reaches its full current only at about
60 mV of error at VFB, so without help the output fell to 1063 mV at
slow_hot. Earlier, overshoots were caught by the stage-1 excess, a level
threshold on a ratio of the EA's own currents whose margin in regulation was
only about 3σ of its mirrors' spread, so a few seeds in 30 missed the release
rows and one loop run kept 37.3°.

The path replaces the excess and has no level threshold: its detectors sense
SENSE through capacitors, and their dead zones are ratios of idle currents.
At rest its output devices carry no current, so it adds nothing to the
small-signal loop. The loop testbench runs every break twice, with the
coupling joined and with SENSE held at its DC level (rsj raised to 1 TΩ and
the tap grounded through 1 F). At typical and no load the main-loop margin is
58.0° joined and 58.2° opened at 1.6 V, and 56.4° and 56.5° at 1.95 V, with the
crossover within 3 % (``signoff sim signoff/husreg.toml loop``, schematic EA).

6.2 Dead zones and large-signal currents
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The path testbench (benches/path.spice) holds VOUT at 1.4 V and the gate at
its no-load voltage, drives SENSE alone, and reads the pull-down and the sink
as the changes of the currents of the two holding sources. The dead zone is
the slope of a parabolic SENSE at which the output reaches 1 µA. The table
gives the figures of ``signoff sim signoff/husreg.toml path --samples 30`` at
the five corners (schematic EA, other blocks extracted).

=============================== ============= ==================== ==========
Figure                          Limit         Worst                Status
=============================== ============= ==================== ==========
fall dead zone, mean over σ     ≥ 6           7.1 (fast_cold)      met
fall dead zone, lowest seed     > 0           0.086 V/µs           met
rise dead zone, mean over σ     ≥ 6           2.3 (fast_cold)      missed
rise dead zone, lowest seed     > 0           0.37 mV/µs           met
pull-down, 20 mV fall in 100 ns ≥ 20 µA       below 0.001 µA       missed
sink, 50 mV rise in 100 ns      ≥ 50 µA       1931 µA (one seed)   met
idle current of the path        ≤ 5 µA        4.46 µA (fast_cold)  met
capacitance at the gate         ≤ 1.6 pF      0.029 pF             met
transconductance from SENSE     ≤ 4.4 µS      0.097 µS             met
=============================== ============= ==================== ==========

The fall path acts from about 0.1 V/µs of a steady fall. A single edge of
20 mV in 100 ns moves sf by only about 14 mV, which stays inside the dead
zone, and a fall of 100 mV gives 106 µA within the edge. The dead zone was
raised to about 1.8 times the idle current after a smaller one let the end of
a release hold start a pull-down, and the two paths then drove each other in
a few seeds of 30 (design failure note 31). The rise path's dead zone is a
ratio of 1.4 between MTR2 and the mirrored idle current of MGR, whose spread
of about 10 % (1σ) is set mostly by the 2/1 µm pfet mirror MPXR and MPYR.
Mirrors four times larger gave 21σ, but the ratios that followed from their
currents either raised the release peak to 1510 mV or dipped the input step
to 1373 mV. Both misses are listed in signoff/pending.

6.3 Load steps from no load and the minimum load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 0 to 20 mA step in 1 µs now dips to 1268 mV at slow_hot and 1301 mV to
1304 mV at the cold corners, against the stretch limit of 1320 mV; a 1.95 V
to 1.6 V step at no load dips to 1343 mV at worst, which meets 1320 mV, so
that row is binding. The load step's dip is set in the first 40 ns, before the
pass device reaches the load's current. Three changes were recorded against
it on the schematic: an unbounded pull-down reached 1293 mV at slow_hot but
overshot to 1489 mV; a pull-down bounded by 12 pF to 16 pF reached 1291 mV to
1294 mV; and 40 µA or 70 µA more minimum load from VOUT raised the typical
dip by 13 mV and 20 mV. The minimum load stays the divider's 30 µA: the extra
sink lowered the input step's dip by 21 mV and 27 mV, because VOUT then falls
faster while the pass device is cut off, and it would take 40 µA to 70 µA of
the 86 µA left under the quiescent limit for a gain that does not reach the
limit.

6.4 Rows over 30 seeds with every block a schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows over 30 seeds were run once more outside CI with every block a
schematic (``signoff sim signoff/husreg.toml BENCH --corner C --schematic`` for
the loop, steps and startup testbenches at the five corners). The seeds draw
differently from the sign-off run, whose bias, CA and divider are extracted.
Every row is met.

====================================== =========== ========== ============
Row                                    Limit       Worst      Where
====================================== =========== ========== ============
phase margin, no load                  ≥ 45°       53.2°      slow_hot
all loops at the gate, no load         ≥ 45°       59.4°      slow_hot
release 20 mA to 0, highest            ≤ 1470 mV   1466.1 mV  slow_hot
release 20 mA to 0, lowest             ≥ 1385 mV   1385.8 mV  fast_hot
release, range over the last 50 µs     ≤ 2 mV      0.001 mV   every corner
recovery from 1.3 V, highest           ≤ 1470 mV   1423.0 mV  slow_cold
====================================== =========== ========== ============
