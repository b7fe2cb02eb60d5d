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

A replica of the pass device (MPS, 12/0.15 µm, 1/133 of the pass width) in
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
  without pulling it in either direction.

MNIF and MNIR let each path hold the other off while it acts, so the fall of
VOUT that the sink causes cannot start a pull-down, and the rise that a
pull-down causes cannot start the sink. The upward action is a sink from
VOUT and never pulls the gate up, so it cannot fight an intended rise such as
a start-up. The path draws about 4.2 µA at rest at typical, from the bias
lines of MVNS, MBF, MPYF, MPBR, MGR and MPYR.

A dropout detector moves VREFV to the bottom of the correction amplifier's
window while the EA is saturated. A pfet_01v8 pair with a 1 µA tail compares
the pass gate with VSS (MFA has four times the width of MFB), and its gate-side
current is mirrored 1:1 from INN (MFK). In regulation the gate stays above
0.37 V and MFA carries almost nothing. In dropout the gate falls below about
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
======== ========= ===================================================

3 Sizes
-------

The table lists the devices and the reason for each size. W and L are in µm.

======= ============== ===== ==== ==== ===========================================
Device  Model          W     L    nf   Reason
======= ============== ===== ==== ==== ===========================================
MT      pfet_01v8      24    2    6    six bias units, 6 µA tail
MPA,MPB pfet_01v8_lvt  20    1    4    W·L 20 µm², moderate inversion at 20 mA
MNA,MNB nfet_01v8      8     2    1    diode loads, 16 µm², 0.65 V at 19 µA
MNA2    nfet_01v8      8     2    1    1:1 copy into the pfet diode
MNDN    nfet_01v8      8     2    1    1:1 pull-down
MPD     pfet_01v8      8     1    1    pfet diode at VIN, follows VIN
MPUP    pfet_01v8      8     1    1    1:1 pull-up
CM1..8  cap_mim_m3_1   20    25   −    Cm = 8 pF, kit maximum 30 µm a side
MPS     pfet_01v8      12    0.15 2    pass replica, 6 µm fingers
MPL     pfet_01v8      120   1    12   limits the added tail near 30 to 60 µA
MPRN    pfet_01v8      2     2    1    RUN pull-up, half a unit
MVNS    pfet_01v8      2     2    1    half unit, bias of the common gate
MVN     nfet_01v8      4     8    1    long diode, keeps sf near 0.15 V
CCF1..8 cap_mim_m3_1   20    25   −    8 pF from SENSE, fall coupling
CCV1..2 cap_mim_m3_1   20    25   −    2 pF from VIN, falling input
MCF     nfet_01v8      8     0.15 1    common gate, weak inversion at 0.5 µA
MBF     nfet_01v8      2     4    1    half unit, idle current of MCF
MPXF    pfet_01v8      2     1    1    diode, carries the idle current
MPYF    pfet_01v8      4     1    1    twice MCF into nf
MTF2    nfet_01v8      4     2    1    dead zone, two units, 1.8 times MPYF at rest
MNXF    nfet_01v8      0.42  0.15 1    minimum diode, fast
MNYF    nfet_01v8      16.8  0.15 1    gate pull-down, 40 times MNXF
MNLF    nfet_01v8      8     2    1    four units, empties CLF between edges
CLF1..16 cap_mim_m3_1  20    25   −    16 pF, bounds the charge of one pull
CCR1..6 cap_mim_m3_1   20    25   −    6 pF from SENSE, rise coupling
RBR     res_high_po    0.35  1750 −    1.7 MΩ, about 10 µs with CCR
MPBR    pfet_01v8      2     2    1    half unit
MNBR    nfet_01v8      16    2    1    weak inversion, matched to MGR
MGR     nfet_01v8      16    2    1    gate coupled to SENSE
MPXR    pfet_01v8      2     1    1    diode, carries the idle current
MPYR    pfet_01v8      2     1    1    1:1 into nx
MTR2    nfet_01v8      2     2    1    dead zone, 1.4 times MPYR at rest
MNXR    nfet_01v8      0.42  4    1    narrow, long diode for a large ratio
MNYR    nfet_01v8      300   0.15 60   sink from VOUT, W/L 19000 times MNXR
MNRN    nfet_01v8      8     0.15 1    RUN low while the sink acts
MNTB    nfet_01v8      2     2    1    tail boost from nx
MNTL    nfet_01v8      2     2    1    one unit, caps the boost near 30 µA
MPTD    pfet_01v8      2     0.5  1    diode of the boost
MPTB    pfet_01v8      60    0.5  6    thirty times into the tail
MNIF    nfet_01v8      2     0.15 1    holds the pull-down off while sinking
MNIR    nfet_01v8      2     0.15 1    holds the sink off while pulling down
MFT     pfet_01v8      4     2    1    detector tail, one unit
MFA     pfet_01v8      8     1    4    gate side, four times MFB
MFB     pfet_01v8      2     1    1    reference side, gate at VSS
MFD     nfet_01v8      1     2    1    diode for the MFA current
MFK     nfet_01v8      1     2    1    1:1 sink from INN, at most 1 µA
MFL     nfet_01v8      4     0.15 1    held off, bleeds MFA's leakage
======= ============== ===== ==== ==== ===========================================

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
crossover can rise with the load-dependent bias. The loop bench (schematic,
`signoff sim signoff/husreg.toml loop --corner typical`) gives 56.0° to 57.8°
at 332 kHz to 348 kHz at no load, and 84.5° to 86.3° at 0.86 MHz to 1.26 MHz
at 20 mA. The larger stage-1 loads lowered the no-load margin by about 1.5°
against the first EA.

The arrangements that design review finding 1 rejected put the dominant
capacitance inside the amplifier or fed VOUT back into stage 1, which leaves
three high-impedance nodes in one local loop. Here the local loop through Cm
holds only the gate, because the stage-1 nodes are diode loads and VOUT is
loaded by 100 pF.

5 Results in the regulator
--------------------------

The figures below are the worst over the five corners of the sign-off run of
the regulator on the schematic (``signoff run signoff/husreg.toml``), read
from build/signoff/husreg/spec/values.csv. The steps rows use the steps
testbench, with 1 µs edges.

============================================== ========= ========= ================================
Figure                                         Limit     Worst     Where
============================================== ========= ========= ================================
main-loop phase margin, 0 and 20 mA            ≥ 45°     53.9°     slow_hot, 0 mA, 1.95 V
all loops at the pass gate, 0 and 20 mA        ≥ 45°     59.2°     slow_hot, 0 mA, 1.95 V
highest output after a 20 mA to 0 release      ≤ 1470 mV 1466.5 mV slow_hot, 1.6 V
lowest output after a 20 mA to 0 release       ≥ 1385 mV 1387.9 mV fast_hot, 1.6 V
highest output after a 1.6 V to 1.95 V step    ≤ 1470 mV 1468.7 mV slow_hot, no load
lowest output after a 1.6 V to 1.95 V step     ≥ 1385 mV 1387.2 mV slow_hot, no load
settling after any step                        ≤ 200 µs  3.6 µs    slow_cold, 1.95 V to 1.6 V
output range over the last 50 µs, any step     ≤ 2 mV    0.001 mV  every corner
lowest output after 0 to 20 mA (stretch)       ≥ 1320 mV 1063.5 mV slow_hot, 1.95 V, missed
lowest output after 1.95 V to 1.6 V (stretch)  ≥ 1320 mV 1233.5 mV slow_hot, no load, missed
peak on recovery from dropout at 1.3 V         ≤ 1470 mV 1461.0 mV fast_hot, no load
============================================== ========= ========= ================================

The margins on the release and the upward input step are small, and they
depend on the instant at which the excess takes over. That instant moves with
the mismatch of the stage-2 mirrors and the copies, whose spread in the ratio
I_na/I_nb at balance is about 7 % from stage 1 and 2 alone (1σ; 2.2 mV to 2.6
mV in na − nb over 30 seeds) and about 10 % with the copies. Over the 30 seeds
at every corner, with every block as a schematic, the release peaked at up to
1513.3 mV (slow_cold, seed 11), dipped to 1380.4 mV (slow_hot, seed 6), and
one seed of 300 loop runs kept only 37.3° at fast_cold, 1.95 V and no load.
With husreg_bias, husreg_ca and husreg_div extracted the seeds draw
differently. The release then peaks at up to 1496.2 mV (slow_cold, seed 7)
and dips to 1381.0 mV (slow_hot, seed 7), the recovery from dropout peaks at
1481.8 mV (fast_hot, seed 11), and all 300 loop runs keep at least 52.7°. The
cause is the same, so the release and recovery rows stay listed in
signoff/pending.

At no load and 1.95 V the stage-2 mirrors put I_na/I_nb near 1.1 even without
mismatch, because MPUP works at about 0.5 V and MNDN at about 1.45 V against
their diodes. The dead zone of MNDZ adds about 17 % to the threshold there
and only about 3 % at 20 mA. The margin was measured by a DC sweep of a test
current pushed into x in regulation, until x reached 0.45 V, over 30 seeds
(signoff sim with a scratch copy of the netlist and a probe deck, not kept in
the project). At 1.95 V and no load it is 0.875 µA on average with a spread
of 0.317 µA (1σ) at typical, 2.8σ, and 3.2σ to 3.3σ at slow_hot and
fast_hot. In one seed of 30 at slow_cold and at fast_cold the excess is
already on. The parts that act at limits must have 6σ.

Larger margins were tried, each on a scratch copy of the netlist. Stage-2
mirrors and copies four times larger (16/4 µm nfets, 16/2 µm pfets) gave
6.6σ at typical, but the extra capacitance on na, nb and pd slowed the
excess, and the release peaked at 1491 mV to 1504 mV. A 1.5 or 1.6 ratio, a
1 µA dead zone, a wide input pair and a separate comparator of VFB against
VREF with a resistor offset each raised the release or input-step peak at
nominal corners to between 1475 mV and 1566 mV, and a feed-forward capacitor
from VIN to the gate made the load step worse. The runs are summarised in the
notes on design failures 13 to 18.

On recovery from dropout the detector holds VREFV at the bottom of the window
and the excess speeds the gate up, so the output peaks at 1461.0 mV at most.
The dropout row reads 89 mV to 130 mV (limit 200 mV).
