.. ============================================================================
.. 30_release_slope_sink.rst    a slope-driven sink could not hold a release
.. ============================================================================

A slope-driven sink could not hold a release
============================================

A sink from VOUT driven by the current of a common-gate device on a
coupling capacitor left the 20 mA to 0 release at 1.50 V to 1.59 V at
typical, against 1470 mV.

Cause. A slope detector delivers at most its coupling capacitance times the
rise, multiplied by its gain, so the sink acts as a larger output capacitor
while VOUT rises. A release puts 10 nC to 15 nC of excess pass current into
the output while the gate takes 1 µs to 3 µs to rise, which would need several
hundred nanofarads of such capacitance to stay within 50 mV. Raising the EA's
tail threefold moved the peak by only 7 mV.

Fix. The rise path senses VOUT with the gate of MGR coupled through CCR and
held at its bias through RBR (about 10 µs). It responds to the rise of VOUT
above its own recent value, a level that decays, so the sink holds the
output near 20 mV to 30 mV above its value before the event for as long as
the gate needs. The runs were plain ngspice on prototype netlists, not kept.
