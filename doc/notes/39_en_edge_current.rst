.. ============================================================================
.. 39_en_edge_current.rst    current out of VIN on EN's edge
.. ============================================================================

Current out of VIN on EN's edge
===============================

The least current into the VIN pin on a rising EN edge was −4.1 µA at
typical and −16.7 µA at fast_cold, against −1 µA.

Cause. Two parts. Most of it alternated in sign from one time step to the
next while the buffers switched, which is the trapezoidal rule ringing on
their nanosecond edges; with Gear's method it fell to −2.3 µA. The rest was
real: a 10 ns EN edge drives the input devices' gate capacitance, about 8 fF
to VIN with 1/0.5 µm devices, and that charge returns through the VIN pin.

Fix. The enable bench integrates with Gear's method, and the input devices
are 0.42/0.35 µm. The least current is −0.12 µA at worst (fast_cold, 20 mA,
1 µs pulse). Runs with ``signoff sim signoff/husreg.toml enable``.
