.. ============================================================================
.. 35_poly_sheet.rst    bias resistor a fifth of its intended value
.. ============================================================================

Bias resistor a fifth of its intended value
===========================================

RBR, the rise path's bias resistor, was first drawn 350 µm long in
res_high_po 0.35 µm wide for about 2 MΩ, and the schematic ran with a time
constant of 2 µs instead of 12 µs.

Cause. The sheet resistance of res_high_po in the kit's models is about
350 Ω per square, not the 2 kΩ per square assumed.

Fix. RBR is 1750 µm long, 1.74 MΩ by an operating-point run of the kit's
model at typical. With CCR (6 pF) the time constant is about 10 µs. The
release peak moved by less than 1 mV between 1.7 MΩ and 3.5 MΩ in the
prototype runs (plain ngspice, not kept).
