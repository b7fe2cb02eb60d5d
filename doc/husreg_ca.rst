.. ============================================================================
.. husreg_ca.rst    correction amplifier design note
.. ============================================================================

husreg_ca correction amplifier
==============================

1 Design
--------

husreg_ca compares the divider node VFB (INN) with the reference VREF (INP) and
drives the error amplifier's inverting input VREFV (OUT). The main loop makes
VFB follow VREFV up to about 0.3 MHz, so the correction loop is the CA's
effective transconductance into its own 29.2 pF MIM capacitor, closed through a
near-unity follower. The regulator's DC error is the CA's offset.

The core is a folded-cascode OTA. A pfet_01v8_lvt pair (50/4 µm, 200 µm² per
device) with a 2 µA tail folds into nfet_01v8 sinks of about 1.3 µA. Each
folding node feeds one nfet cascode (gate NCAS) into a low-voltage pfet cascode
mirror (cascode gate PCAS) whose input has four units and whose output has
one, so only a quarter of the signal current leaves each side. The INP side's
quarter is sourced into OUT. The INN side's quarter passes through a 1:1 nfet
cascode mirror and is sunk from OUT. When VFB is below VREF, OUT rises.

Both output devices are cascoded mirror outputs with high-impedance sources,
so the current division does not cost DC gain.

While the EA's transient path sinks VOUT, the EA pulls RUN low and MPFZ
takes part of the tail current to VSS. MPFZ's n-well is at VIN, so with RUN
at VSS the tail node falls only to about 0.96 V and the low-threshold pair
keeps a share of the current. In block runs of the amplifier alone (the
model bench's sweep with RUN at VSS) its transconductance with RUN low is
13 % of its running value at slow_cold and 91 % at fast_hot, so RUN slows
the amplifier rather than freezing it. After a 20 mA release at fast_hot,
VREFV falls by 5 mV to 7 mV over a hold of 2 µs to 4 µs, which sets the dip
after the release (design failure notes 32 and 41). A switch that opened
the output branch while RUN is low stopped that drift but cut the amplifier
off entirely in a seed whose rise path idled above its dead zone, so it was
taken out again (design failure note 41).

A division by cascodes that
dump part of the current to VIN was tried first and gave only 47 dB, because
the output cascode then sits on a low-impedance folding node.

2 Ports
-------

The ports are listed in netlist order.

======== ========= ==================================================
Port     Direction Function
======== ========= ==================================================
VIN      supply    1.6 V to 1.95 V
VSS      ground    ground and substrate
INP      input     VREF, 0.7 V, gate only
INN      input     VFB, gate only
OUT      output    VREFV, drives the EA's pfet_01v8_lvt gate
PBIAS    input     gate line of the unit pfet source (4/2 µm, 1 µA)
NBIAS    input     IBIAS line, gate of the unit nfet sink (2/2 µm, 1 µA)
NCAS     input     nfet cascode gate, about 0.82 V
PCAS     input     pfet cascode gate, about VIN − 1.45 V
RUN      input     from husreg_ea, low freezes the amplifier
======== ========= ==================================================

3 Current division and crossover
--------------------------------

At typical the pair runs at 1.02 µA per device with gm = 16.6 µS (moderate
inversion, gm/Id = 16.3 V⁻¹). Each folding cascode carries 0.32 µA and each
output branch 80 nA. With the division N = 4 the effective transconductance is
gm/N = 4.15 µS, and with C = 16 × 1.82 pF = 29.2 pF the hand estimate of the
crossover is

   f_c = gm / (2π · N · C) = 22.6 kHz,

against 22.0 kHz simulated. The pair's gm follows 1/T, so f_c moves from about
26 kHz cold to 20 kHz hot. The mirror nodes run at 80 nA to 0.32 µA and place
their poles above 1 MHz, so the phase margin with an ideal follower is near
88°. The main loop's 0.3 MHz bandwidth will take about 5° more at 26 kHz.

4 Window clamp
--------------

The clamp holds OUT within a window of about −50 mV and +25 mV around INP for
every input from 1.2 V to 1.95 V. One nfet_01v8_lvt pair (40/1 µm) near VSS,
with a 2 µA tail from the IBIAS line, compares OUT with INP and serves both
sides. Each drain current is mirrored by a pfet_01v8_lvt diode and copy
(8/8 µm) into a comparison node (hy for the high side, ly for the low side),
where it meets a fixed nfet sink from the IBIAS line.

* High clamp. When OUT rises above the window, the OUT-side current exceeds
  the hy sink (2.45/2 µm, about 1.2 µA). The excess leaves hy through a
  common-gate pfet_01v8_lvt whose gate is the pair's tail node, flows in an
  nfet diode and is sunk from OUT four times over.
* Low clamp. When OUT falls below the window, the INP-side current exceeds the
  ly sink (2.8/2 µm, about 1.4 µA). The excess leaves ly the same way and is
  sourced into OUT four times over by a pfet_01v8 mirror.

Inside the window each sink pulls its node to about 50 mV, so the common-gate
pfet is about 0.3 V below its threshold with its bulk at VIN, and no current
that depends on OUT reaches the output mirrors. The tail and both thresholds
come from the IBIAS line, which holds at low input, while PBIAS collapses
there. The low-side output is a pfet_01v8 rather than an lvt device, because
an lvt output leaked 3.4 nA at VSG = 0.

The top of the window is set near +23 mV rather than +30 mV. With +30 mV the
regulator rang with a period of about 44 µs after recovery from dropout at no
load (section 6). It was first set near +20 mV, with MN12 at 2.3/2 µm, until
a seed whose edge lay 8 mV above VREF met its own VREFV 8 mV above VREF and
held it in regulation (design failure note 42). Over 30 seeds at every
corner and both loads, on the extracted layout, the edge now lies 13.4 mV to
33.0 mV above VREF at 10 nA, 22.9 mV at the median (margins testbench).

The CA can deliver at most about 0.3 µA at OUT, and the clamp's slope beyond
the threshold absorbs that within a few millivolts. The window follows the
pair's weak-inversion slope, so it moves by a few millivolts with temperature.

5 Sizes
-------

The table lists every device and the reason for its size. W and L are in µm.
Multi-unit devices are single instances with nf fingers of the unit width.

=========== ================ ====== ===== ==== =====================================
Device      Model            W      L     nf   Reason
=========== ================ ====== ===== ==== =====================================
MP1         pfet_01v8        8      2     2    tail 2 µA, two bias units
MP2, MP3    pfet_01v8_lvt    50     4     5    pair W·L 200 µm² for offset
MN1, MN2    nfet_01v8        12     16    1    folding sinks, large for matching
MN3, MN4    nfet_01v8        4      2     1    folding cascodes, low VGS
MP4, MP8    pfet_01v8        8      8     4    divider input, four units
MP5, MP9    pfet_01v8        16     2     4    divider cascode, four units
MP6, MP10   pfet_01v8        2      8     1    divider output, one unit
MP7, MP11   pfet_01v8        4      2     1    divider output cascode
MN6, MN8    nfet_01v8        2      8     1    output nfet mirror, long for matching
MN5, MN7    nfet_01v8        4      2     1    output nfet mirror cascode
MN9         nfet_01v8        4      2     2    clamp tail 2 µA, two IBIAS units
MN10, MN11  nfet_01v8_lvt    40     1     4    clamp pair near VSS, weak inversion
MP12, MP15  pfet_01v8_lvt    8      8     1    pair current diodes, 64 µm²
MP13, MP16  pfet_01v8_lvt    8      8     1    pair current copies
MN12        nfet_01v8        2.45   2     1    high threshold, about +23 mV
MN15        nfet_01v8        2.8    2     1    low threshold, about −50 mV
MP14, MP17  pfet_01v8_lvt    4      1     1    excess common gate, bulk at VIN
MN13, MN14  nfet_01v8        2, 8   1     1, 4 high excess diode and ×4 sink from OUT
MN16, MN17  nfet_01v8        2      1     1    low excess diode and copy
MP18, MP19  pfet_01v8        1, 4   2     1, 4 low excess diode and ×4 source into OUT
MPFZ        pfet_01v8        2      0.5   1    takes part of the tail while RUN is low
C1 to C16   cap_mim_m3_1     30     30    −    29.2 pF, kit maximum 30 × 30 µm
=========== ================ ====== ===== ==== =====================================

6 Testbench and results
-----------------------

The testbench benches/blocks/husreg_ca_tb.spice instantiates husreg_bias with
5 µA from VIN (10 MΩ across it), drives INP from 0.7 V through 10 kΩ and closes
the correction loop with an ideal unity VCVS from OUT that drives INN through
11.5 kΩ. OUT carries 30 fF of wire. The loop gain is the return ratio across a
series AC source at the VCVS input, which loads nothing. The clamp limits are
taken with the VCVS gain set to zero and INN forced to 0 V (high limit) and to
1.4 V (low limit). The supply current is the CA's own current from VIN.

The figures below are schematic figures from the block testbench with nominal
R and C, one corner per run::

   tclsh tools/blocksim.tcl benches/blocks/husreg_ca_tb.spice -corner slow_cold

=================== ======= ========= ========= ========= ========= =========
Figure              Target  typical   slow_cold slow_hot  fast_cold fast_hot
=================== ======= ========= ========= ========= ========= =========
dc_gain_db          ≥ 70    98.7      92.7      100.0     95.6      103.1
crossover_hz (kHz)  15–30   22.0      24.2      19.9      25.9      20.5
phase_margin_deg    > 70    88.8      89.2      88.6      88.9      87.8
offset_mv           ≤ 0.5   −0.0005   −0.0008   −0.0000   −0.0008   +0.0007
clamp_high_mv       ≈ +25   +27.1     +27.2     +27.8     +28.0     +25.4
clamp_low_mv        ≈ −50   −49.0     −53.7     −53.5     −46.7     −43.3
supply_ua           ≈ 8     6.79      7.12      6.58      7.11      6.57
=================== ======= ========= ========= ========= ========= =========

The supply current splits into about 2.5 µA for the core and 4 µA for the
clamp.
After MPFZ was added, the testbench (RUN tied to the amplifier's supply) was
run again at typical, slow_cold and fast_hot and gave the same figures. The
table was run again at the five corners with MN12 at 2.45/2 µm and a switch
in the output branch (since taken out again), which moved only
clamp_high_mv (+18.6 mV to +23.0 mV before).

A DC sweep of the input from 1.95 V down to 1.1 V with INN forced to 0 V,
0.5 V, 0.65 V and 1.4 V (``tclsh tools/blocksim.tcl
benches/blocks/husreg_ca_clamp_tb.spice -corner CORNER``, schematic, nominal R
and C) held the window
within +16.5 mV to +23.5 mV and −40.0 mV to −54.2 mV for every input from
1.2 V to 1.95 V at the five corners, with MN12 at 2.3/2 µm; it was not run
again at 2.45/2 µm. The clamp of the first design lost its
headroom below 1.4 V and let OUT reach 1.2 V at slow_cold with a 1.3 V input.

7 In the regulator
------------------

In the sign-off run of the regulator (``signoff run signoff/husreg.toml``,
schematic, five corners) the correction loop settles the reference step with
no overshoot, and the start-up from zero settles within 23.3 µs of the end of
the ramp. On power-up OUT starts at 0 V and the low clamp raises it at a
limited slew, which acts as a soft start.

The dropout-recovery run is the start-up bench from 1.3 V (``vin_start =
1.3``, the 10 µs ramp's slew), at 0 and 20 mA and every corner. In dropout the
EA's detector sinks up to 1 µA from OUT and the low clamp holds OUT near
VREF − 50 mV. VOUT then peaks at 1460.3 mV at most (slow_hot, no load) and
settles within 13.5 µs of the end of the ramp. With only the clamp, OUT sat at
the top of the window in dropout and the peak reached 1484.0 mV.

8 Layout
--------

The layout is drawn by layout/husreg_ca.tcl in Magic from the kit's device
generators and is 129.9 µm by 248.5 µm (32,275 µm²). The 4 × 4 MIM array lies
above the transistors, with every bottom plate on one metal3 sheet tied to VSS
and the top plates joined on metal4 to OUT. The transistors stand in rows with
a wiring channel under each, and the matched groups are drawn as follows.

* The input pair is four 12.5/4 µm units per side in two rows, ABBA over BAAB,
  with full-size dummies at both ends of each row and a row of small dummies
  above and below, in one n-well on the tail node.
* The folding sinks MN1 and MN2 are interdigitated ABBA, and the clamp pair
  MN10 and MN11 is ABBABAAB.
* The divider mirrors MP4 and MP8 with their outputs MP6 and MP10, and the
  cascodes MP5 and MP9 with MP7 and MP11, share the pattern ABAB ab BABA, so
  both inputs have one centroid and both outputs sit side by side at it.
* The clamp mirrors MP12/MP13 and MP15/MP16 are ABBA, the ×4 copies MN14 and
  MP19 have their diode in the middle, and MN6/MN8 and MN16/MN17 stand side
  by side. Every group has dummies at its ends.

The table gives the block's sign-off figures from ``signoff run
signoff/husreg_ca.toml`` on the extracted layout (capacitance only).

=========================== ============================================
Check                       Result
=========================== ============================================
DRC, KLayout deck and Magic no violation
LVS                         53 devices and 10 ports match
wiring capacitance          2,749 fF, of which 1.37 pF is OUT to VSS
ca_offset, 30 seeds         −4.09 mV to +3.42 mV (slow_cold), limit ±5 mV
=========================== ============================================

About 1.27 pF of the OUT capacitance is Magic's extraction of the MIM units'
own edges (79 fF per unit, seen on one unit alone), which adds 4.7 % to the
29.2 pF and lowers the correction loop's crossover by about 1 kHz (estimate).
The offset row runs the block in its loop with the drawn husreg_bias, and the
EA's INN device as a kit device for the load. Its spread over the 30 seeds is
1.22 mV (1σ) at typical and 1.60 mV at slow_cold, above the 1.15 mV at the
input that the error budget allows, so the ±5 mV limit lies only about 3σ
out at slow_cold.

.. image:: img/husreg_ca.png
   :width: 300

9 Not covered
-------------

The following were not run: mismatch of the clamp (an estimate puts about
4 mV of window shift per side at 1σ), the R and C extremes in the block
testbench, noise, and an AC check of the clamp's own loop. The offset in
section 6 is systematic only; the 30-seed run of the regulator at slow_cold
covers the CA's mismatch in the output.
