.. ============================================================================
.. 15_clamped_excess_chatter.rst    switched excess node chattered
.. ============================================================================

Switched excess node chattered
==============================

Clamping the excess node to VSS until a separate comparator node tripped, so
that the sink would be fully off in regulation, made the output chatter
between 1354 mV and 1502 mV during a 1.6 V to 1.95 V input step at no load
(typical, exploratory netlist on the schematic, not kept).

Cause. The clamp turned a proportional sink into a switched one with a
hysteresis of one clamp current, and the sink, the EA and Cm formed a
relaxation oscillator while the input ramped.

Fix. The excess node stays proportional. Its off state comes from a 0.5 µA
dead-zone sink from the IBIAS line and a long, narrow diode (0.42/4 µm), so
the sink's leakage stays in the tens of nanoamperes.
