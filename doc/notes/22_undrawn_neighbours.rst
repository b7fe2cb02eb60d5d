.. ============================================================================
.. 22_undrawn_neighbours.rst    block rows held undrawn neighbours
.. ============================================================================

Block rows held undrawn neighbours
==================================

The first rows of the drawn divider and correction amplifier were met in
every run and still failed sign-off with "husreg_bias, husreg_ca, husreg_ea
has no layout yet; met on the schematic".

Cause. The two testbenches instantiated the bias block and the amplifiers
around the block under test. The sign-off judges a row of a drawn block on
extracted netlists only, and the neighbours had no layout.

Fix. husreg_bias is drawn as well and stands in the CA's testbench as its
extracted layout. The inputs that a block drives in the regulator are kit
devices of the same type and size, fed their regulation currents and
voltages, in place of the undrawn amplifiers.
