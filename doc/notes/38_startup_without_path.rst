.. ============================================================================
.. 38_startup_without_path.rst    start-up overshoot with the rise path held
.. ============================================================================

Start-up overshoot with the rise path held
==========================================

With EN tied to VIN, the 10 µs input ramp at no load peaked at 1474.8 mV at
fast_hot, against 1470 mV (1405 mV to 1409 mV before the hold).

Cause. In a start-up from zero the hold covers the end of the ramp, where
the output leaves dropout. The pass gate lags the input's 0.2 V/µs, the pass
device carries a few microamperes more than the 30 µA divider, and nothing
takes up the excess while the rise path is held.

Fix. MNK, a sink of 0.3 mA to 0.6 mA from VOUT, is on while HOLD is high.
Released at once, the sink was itself a load step and raised the wake-up
peak to 1440 mV with a 0.6/2 µm sink and to 1490 mV with a 2/1 µm one. The
fall of HOLD is therefore starved by MNS into CH, so the sink tapers off over
about 10 µs. With the 2/1 µm sink the start-up peak is 1448.6 mV at worst
and the wake-up peak 1425.3 mV. Runs with ``signoff sim`` of the startup
and enable benches on the schematic.
