.. ============================================================================
.. 28_fall_sense_on_vin.rst    gate-coupled fall detector fired on input steps
.. ============================================================================

Gate-coupled fall detector fired on input steps
===============================================

A first transient path sensed a falling VOUT with a pfet whose source sat at
VIN and whose gate was coupled to VOUT and biased from a pfet diode at VIN
through a large resistor. A 1.6 V to 1.95 V input step at no load took VOUT
to 1.69 V and left a limit cycle of 122 mV.

Cause. The gate follows VIN only through the bias resistor, so a fast rise of
VIN raises the pfet's VSG exactly as a fall of VOUT does. The detector cannot
tell the two apart, and a capacitive divider onto VIN only trades one
sensitivity for the other.

Fix. The fall path senses VOUT with a common-gate nfet whose gate bias and
source are referred to VSS (MCF), so an input step does not reach it. The
runs were plain ngspice on prototype netlists of the EA, not kept in the
project.
