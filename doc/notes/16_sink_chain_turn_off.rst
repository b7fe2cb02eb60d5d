.. ============================================================================
.. 16_sink_chain_turn_off.rst    sink mirror chain was slow to turn off
.. ============================================================================

Sink mirror chain was slow to turn off
======================================

A sink driven through a second mirror stage with its own dead zone (a 0.2 µA
sink at the sink's gate node) left limit cycles of 137 mV to 189 mV over the
last 50 µs of the load-release and input-step runs at slow_hot and fast_hot
(exploratory netlist on the schematic, not kept).

Cause. Once the drive stopped, the sink's gate node discharged only through
the 0.2 µA dead-zone current and a diode near its threshold, so the sink
stayed on for about a microsecond and pulled VOUT low each cycle.

Fix. The sink's gate is the excess node itself, discharged by the excess
diode and the dead-zone sink.
