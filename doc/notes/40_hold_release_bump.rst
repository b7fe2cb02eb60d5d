.. ============================================================================
.. 40_hold_release_bump.rst    early release of the correction amplifier
.. ============================================================================

Early release of the correction amplifier
=========================================

The first delay released HOLD about 5 µs after EN at every corner, which at
slow_cold came before the output's first peak (release at 4.8 µs, peak at
5.1 µs), so the correction amplifier could integrate while the main loop was
still settling.

Cause. CD was about 1.2 pF and HOLD fell within about 1 µs of the delay
node's crossing.

Fix. CD is about 2 pF and the fall of HOLD is starved (design failure note
38). VREFV is released 13 µs to 20 µs and RUN 18 µs to 29 µs after EN, at
least 8 µs after the output has entered its band at every corner. A shorter
hold (CD about 1.4 pF with CH about 0.3 pF) lengthened the settling at
slow_cold from 5.8 µs to 33 µs, because the taper of the sink then disturbed
the output after it had settled (``signoff sim`` of the enable and startup
benches with the sizes as parameters of a prototype of the block, not kept).
