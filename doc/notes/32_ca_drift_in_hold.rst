.. ============================================================================
.. 32_ca_drift_in_hold.rst    correction amplifier drifted during a release hold
.. ============================================================================

Correction amplifier drifted during a release hold
==================================================

After a release the output dipped to 1384.3 mV at slow_hot in one seed of 30,
under the 1385 mV of the release row.

Cause. While the sink holds VOUT about 25 mV high, VFB sits above VREF and the
correction amplifier lowers VREFV by 6 mV to 7 mV, which the output repeats
twice over once the hold ends. The RUN copy of the sink (MNRN, 4/4 µm) let
RUN go only while the sink carried more than about 1 mA. A larger long device
on the sink's node slowed the sink and raised the release peak by up to
50 mV, and the freeze device in the correction amplifier does not stop its
output completely even with RUN low.

Fix. MNRN is a short 8/0.15 µm device, about 500 times MNXR, which holds RUN
low down to a few tens of microamperes of sink at little capacitance. The
drift fell to 5.8 mV and the lowest seed rose to 1385.9 mV at slow_hot.
Runs with ``signoff sim signoff/husreg.toml steps`` on the schematic.
