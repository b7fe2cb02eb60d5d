.. ============================================================================
.. 25_operating_point_of_admittances.rst    block admittances at the wrong point
.. ============================================================================

Block admittances at the wrong point
====================================

With the error amplifier's supply and gate admittances taken at balanced
inputs, the model's PSRR at 1 kHz missed the transistors' by 5.6 dB at
fast_cold and slow_cold.

Cause. In regulation the amplifier's output current is zero, which needs a
few millivolts of input, and its stage-1 currents differ from the balanced
case. The PSRR at 1 kHz is the small difference of the correction
amplifier's supply current and the current that moves VREFV, so a 1 % change
in the error amplifier's supply admittance moves it by about 2 dB.

Fix. Each sweep of the error amplifier finds the input where its output
current is zero (``meas ... when iea=0``), and the small-signal runs are made
there. The correction amplifier is treated the same way.
