.. ============================================================================
.. 29_fall_kick_overshoot.rst    gate pull-down overshot a load step
.. ============================================================================

Gate pull-down overshot a load step
===================================

With the fall path's output device pulling the gate without a bound, a 0 to
20 mA step took VOUT down to 1293 mV at slow_hot and then up to 1489 mV,
above the 1470 mV of the load-step row, because the pull-down acted about
30 ns late and then moved the gate by 0.3 V within 10 ns.

Cause. The common-gate detector hands over the whole charge of its coupling
capacitor, multiplied by the mirror gain, once VOUT has fallen past the dead
zone. At no load the gate needs about 3 pC for the whole step, and the
unbounded path delivered several times that.

Fix. MNYF's source returns to VSS through CLF (16 pF), which MNLF empties
between edges, so one pull moves a bounded charge while its first tens of
nanoseconds keep their full current. The prototype runs (plain ngspice, not
kept) gave the load-step peak back at 1400 mV to 1446 mV.
