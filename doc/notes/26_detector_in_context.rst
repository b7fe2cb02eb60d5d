.. ============================================================================
.. 26_detector_in_context.rst    dropout detector seen from the gate alone
.. ============================================================================

Dropout detector seen from the gate alone
=========================================

The dropout detector's current into VREFV was first modelled from the gate
voltage alone, through the 17 fF that a gate-only run of the error amplifier
shows. The model's PSRR at 1 kHz then missed by 7.9 dB at typical.

Cause. The detector's pair compares the gate with VSS from a tail at VIN.
In the regulator the gate moves 1.15 times as far as VIN, and the run with
VIN alone shows -17.6 fF, so the two nearly cancel. In the regulator at
1 kHz the error amplifier takes 1.2 x 10^-11 A per volt of input from VREFV,
which the sum of the two block runs reproduces and the gate-only run
overstates ten times. The detector's mirror node also carries picoamperes in
regulation, so its conductance falls off above a few hundred hertz.

Fix. The model takes the detector's response to the gate and to VIN
separately, both from the error amplifier's block run, and passes its static
current through the pole of the mirror node fitted from the same run. VIN's
coupling onto VREF and VFB through the input pairs' tails is taken from the
block runs as well.
