.. ============================================================================
.. 36_wakeup_sink_fight.rst    rise path fought the wake-up
.. ============================================================================

Rise path fought the wake-up
============================

On the first wake-up runs the output stopped at about 1.35 V for 30 µs while
the input drew 120 mA, and with the rise path's hold tied to EN alone the
settling took up to 149 µs at slow_cold against 50 µs.

Cause. VOUT rises by 1.4 V in about 2 µs on wake-up. Through CCR this lifts
the rise detector's gate gr by more than 1 V, and RBR returns it with a
10 µs time constant, so the sink from VOUT stays on for several time
constants. The error amplifier sees VOUT below its target and pulls the pass
gate down to 0.2 V, so the pass device and the sink carry the same 120 mA.

Fix. HOLD, which stays high for about 10 µs after EN rises, drives two
switches in the error amplifier. MNGH ties gr to its rest level vbr, so the
detector reads no edge, and MNXH holds the sink's gate nx low. A first
version tied gr to VSS, which left the detector disarmed for about 10 µs
after the release while gr recovered. The wake-up then settled in 1.4 µs to
5.9 µs and drew at most 0.62 mA at no load. Runs with ``signoff sim
signoff/husreg.toml enable`` on the schematic.
