.. ============================================================================
.. 13_release_limit_cycle.rst    overshoot comparator held off the pass device
.. ============================================================================

Overshoot comparator held off the pass device
=============================================

A 20 mA to 0 load release with a 1 µs edge (steps testbench, schematic) gave
a peak of 1477.1 mV and a dip to 1191.7 mV at typical, and at slow_cold the
output stayed in a limit cycle between 1091.6 mV and 1486.7 mV to the end of
the 300 µs run.

Cause. The comparator of the first EA pulled the pass gate to VIN with about
100 µA. Cm carried the gate step into VOUT, which held VFB above the
comparator's threshold, so the pass device turned fully off. The EA's 6 µA
tail then needed about a microsecond to bring the gate back while the divider
pulled VOUT down at 0.3 V/µs. Repeated trips drove VREFV to the top of the
window, and at slow_cold the EA's target then lay above the comparator's
threshold.

Fix. The comparator and its gate pull-up were removed. An overshoot is now
met by a sink from VOUT in proportion to the EA's own stage-1 imbalance past a
ratio of 1.25, a pull-up boost in the same proportion, and a freeze of the
correction amplifier while the imbalance lasts (section 1 of the EA's design
note). The pass device is never driven off by anything but the EA's own
output. The steps rows hold at every corner.
