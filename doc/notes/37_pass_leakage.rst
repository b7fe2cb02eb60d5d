.. ============================================================================
.. 37_pass_leakage.rst    pass array leaked 43 uA in power-down
.. ============================================================================

Pass array leaked 43 µA in power-down
=====================================

With EN low and the pass gate at VIN, the current into the VIN pin was
0.14 µA at typical but 43 µA at fast_hot, against 10 µA, and VOUT sat at
49.9 mV 200 µs after EN fell, against 50 mV.

Cause. The kit's pfet_01v8 at L = 0.15 µm leaks about 27 nA per µm of width
at ff and 85 °C with 1.9 V across it, and the pass array was 1.6 mm wide. At
L = 0.18 µm the same model gives about 0.08 nA/µm, and about 0.006 nA/µm for
pfet_01v8_hvt at 0.15 µm (single 5 µm devices, plain ngspice, not kept).

Fix. The array is eight instances of 240 µm (48 fingers of 5 µm) at
L = 0.18 µm, 1.92 mm in all. At 1.6 mm and 0.18 µm the dropout rose from
130 mV to 157 mV at slow_cold and the line regulation from 0.60 mV to
2.02 mV against 2 mV, because the pass device came closer to its linear
region at 1.6 V. At 1.92 mm the dropout is 136 mV, the line regulation
0.98 mV, the power-down current 0.21 µA at fast_hot and the no-load phase
margin 53.8° at worst (was 54.2°). Runs with ``signoff sim`` of the line,
dropout, loop and enable benches at five corners on the schematic.
