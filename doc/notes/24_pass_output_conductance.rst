.. ============================================================================
.. 24_pass_output_conductance.rst    pass fit with the wrong output conductance
.. ============================================================================

Pass fit with the wrong output conductance
==========================================

The first fit of the pass device, an EKV form with mobility reduction and
channel-length modulation, reached 7.6 % rms over the output family but gave
30.8 mS of output conductance at 20 mA and 0.4 V against 20.0 mS in the
transistors. The model's PSRR at 1 kHz came out 5 dB worse than the
transistors'.

Cause. The 0.15 µm device saturates through velocity saturation well before
the EKV reverse term lets go, and its threshold falls with VSD. One
channel-length term had to carry both, and did so with 3.5 /V.

Fix. The forward term is raised to a fitted power and saturates in VSD as a
tanh with a saturation voltage that grows with overdrive, and the threshold
falls with VSD. Points in the regulation range (VSD 0.17 V to 0.58 V above
5 mA) count four times. The fit reaches about 5 % rms, and the output
conductance at 20 mA is within about 11 %.
