.. ============================================================================
.. husreg_blocks.rst    bias, pass and divider design note
.. ============================================================================

husreg bias, pass device and divider
====================================

1 Bias
------

husreg_bias sinks the bench's 5 µA in a diode of five nfet_01v8 units
(W = 10 µm, L = 2 µm, nf = 5). The diode's gate is the IBIAS net itself, which
the amplifiers use as the gate line of their nfet sources. A unit nfet source
(2/2 µm) on that line carries 1 µA. A copy of two units feeds a pfet_01v8
diode of two units (8/2 µm), whose gate is PBIAS, so a unit pfet source
(4/2 µm) carries 1 µA from VIN. Two more branches of 1 µA set the cascode
gates of the correction amplifier. NCAS is the gate of an nfet diode with an
eighth of the unit's W/L, which puts it about one saturation voltage above a
unit's VGS. PCAS is the gate of a pfet diode with a sixteenth of the unit's
W/L, about one saturation voltage below VIN less a unit's VSG. The block has no self-biased loop and needs no
start-up circuit.

The layout (layout/husreg_bias.tcl, 781.6 µm²) draws the nfet mirror as 2/2 µm
units in one row, D A B A C A A B A D, where A is the IBIAS diode (five
units), B the PBIAS branch (two) and C the PCAS branch (one), with B centred
and A a tenth of a pitch from the centre. The pfet mirror is 4/2 µm units,
D A B A D, in one n-well on VIN. The two long cascode diodes stand at the ends
of their rows. ``signoff run signoff/husreg_bias.toml`` passes DRC and LVS
(7 devices, 6 ports) and extracts 71.6 fF of wiring. Its row holds the unit
pfet source on PBIAS within 0.9 µA to 1.1 µA, with the amplifiers' bias
devices as kit devices for the load, and reads 0.970 µA (slow_cold) to
1.056 µA (fast_hot) on the extracted layout.

.. image:: img/husreg_bias.png
   :width: 400

The table gives the bias lines at typical and at the two extreme corners, from
the cell's block testbench on the schematic with nominal R and C
(``tclsh tools/blocksim.tcl benches/blocks/husreg_bias_tb.spice -corner
CORNER``).

========= =============== ================ ================
Line      typical, 1.8 V  slow_cold, 1.6 V fast_hot, 1.95 V
========= =============== ================ ================
IBIAS     0.641 V         0.700 V          0.591 V
PBIAS     VIN − 1.117 V   VIN − 1.224 V    VIN − 1.021 V
NCAS      0.821 V         0.849 V          0.793 V
PCAS      VIN − 1.462 V   VIN − 1.505 V    VIN − 1.406 V
supply    9.19 µA         8.84 µA          9.39 µA
========= =============== ================ ================

2 Pass device
-------------

husreg_pass is eight pfet_01v8 instances of W = 240 µm, L = 0.18 µm, each of
48 fingers of 5 µm, 1.92 mm in all, with the n-well at VIN. It is sized at
the slow corner for the dropout and the line regulation, and its length is
0.18 µm rather than the kit's minimum because the kit's 0.15 µm pfet leaks
about 27 nA/µm at fast_hot with the gate at VIN, 43 µA for the array in
power-down (design failure note 37). The table gives the cell's current at
VIN = 1.6 V and VSD = 200 mV from its block testbench on the schematic
(``tclsh tools/blocksim.tcl benches/blocks/husreg_pass_tb.spice -corner
CORNER``).

============ ==================== ===================== =====================
Corner       gate for 20 mA       current, gate 0.3 V   current, gate 50 mV
============ ==================== ===================== =====================
slow_cold    0.353 V              26.3 mA               53.8 mA
slow_hot     0.527 V              39.3 mA               57.9 mA
typical      0.490 V              39.4 mA               61.9 mA
fast_hot     0.616 V              49.0 mA               68.8 mA
============ ==================== ===================== =====================

The gate stays at least 0.35 V above VSS at 20 mA, so the EA's pull-down keeps
its headroom, and the current with the gate pulled low gives the dropout row
its margin. The dropout row reads 136 mV at worst (slow_cold), because the
EA's dropout detector starts to lower the output shortly before the pass
device runs out of drive. Eight instances keep the transient runs short, because every
instance adds the internal nodes of the kit's body resistance model.

3 Divider
---------

husreg_div is a 1:1 divider of eight identical res_high_po units of 5.73 µm
by 103 µm (about 5.8 kΩ each), four in series for each half, with a shorted
dummy at each end. Each half is 23 kΩ and 2,360 µm², which puts its
contribution to the output error at about 0.5 mV (1σ) with the kit's
2.06 %·µm. The 30 µA that it draws at 1.4 V is also the regulator's minimum
load, which keeps the no-load output pole near 50 kHz.

The layout (layout/husreg_div.tcl, 8,871 µm²) places the ten units in one row,
D A B B A A B B A D, with A the upper half and B the lower half, so both
halves have their centroid at the middle of the row and every active unit has
a neighbour on each side. Each resistor head carries the same metal1 stub, no
metal crosses a resistor body, and the series joins run on metal2 in the
channels above and below the row inside a substrate ring on VSS. ``signoff run
signoff/husreg_div.toml`` passes DRC and LVS (10 devices, 3 ports) and
extracts 49.4 fF of wiring. Its row holds the ratio error within ±0.15 % over
30 seeds at every corner, with VFB loading kit devices equal to the two
amplifier inputs that it drives, and reads −0.086 % to +0.040 % (1σ 0.033 %)
on the extracted layout. The layout fault tests/faults/div_unit_swapped.patch
labels VFB on the wrong join, which puts three units above VFB and five below,
and LVS reports it.

.. image:: img/husreg_div.png
   :width: 300
