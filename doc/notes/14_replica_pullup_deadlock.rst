.. ============================================================================
.. 14_replica_pullup_deadlock.rst    bounded gate pull-up held VOUT high
.. ============================================================================

Bounded gate pull-up held VOUT high
===================================

A pull-up that connected a diode-connected replica of the pass device (1/32
of its width) to the gate during an overshoot, to stop the gate near the
light-load VSG, left VOUT at 1495 mV for the whole load-release run at
typical (an exploratory netlist on the schematic, not kept).

Cause. With the replica diode on the gate, the gate settles where the
replica's current equals the EA's pull-down current, so the pass device
carries 32 times that current. At about 1 µA of pull-down this equals the
divider's 30 µA, VOUT stops falling and the trip never ends.

Fix. The gate pull-up was dropped in favour of a sink from VOUT, which needs
no bound because it never acts on the pass device.
