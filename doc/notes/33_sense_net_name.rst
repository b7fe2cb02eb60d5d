.. ============================================================================
.. 33_sense_net_name.rst    new port merged with an internal net
.. ============================================================================

New port merged with an internal net
====================================

After the EA gained the port SENSE, the loop bench gave a main crossover of
259 kHz at 20 mA instead of 854 kHz, and only with the path's coupling
joined.

Cause. The pass replica's internal net was named ``sense``. SPICE names are
not case-sensitive, so the replica's node joined the new port and with it
VOUT, and the replica stopped feeding the tail.

Fix. The replica's net is ``rep``. Netlist names inside a cell are checked
against its ports whenever a port is added.
