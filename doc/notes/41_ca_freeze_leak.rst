.. ============================================================================
.. 41_ca_freeze_leak.rst    correction amplifier not frozen at hot corners
.. ============================================================================

Correction amplifier not frozen at hot corners
==============================================

After the pass array went to L = 0.18 µm, the lowest output after a 20 mA
release fell to 1384.94 mV at fast_hot in two seeds of 150, against
1385 mV (sign-off run with the drawn blocks extracted). It had been met at
1385.5 mV.

Cause. During the 2 µs to 4 µs in which the rise path holds VOUT about
25 mV high, the correction amplifier lowers VREFV by 5 mV to 7 mV, and the
output repeats that twice over once the hold ends (design failure note 32).
RUN is low, but MPFZ, a pfet with its n-well at VIN, lets the tail fall only
to about 0.96 V, where the low-threshold pair still conducts. Block runs of
the amplifier with RUN at VSS keep 13 % of its transconductance at
slow_cold and 91 % at fast_hot.

Not fixed. Five recorded attempts, each with 30 seeds in transient:

* MPFZ as a 4/0.5 µm lvt device (schematic, fast_hot and slow_hot): lowest
  1390.2 mV, but the highest output after the release rose to 1472.8 mV,
  because the tail then falls far and kicks VFB through the pair's gates.
* MPFZ with its n-well on the tail (same runs): 1387.1 mV and 1468.7 mV.
* MPFZ at 8/0.5 µm (same runs): 1385.2 mV and 1467.9 mV.
* The pass array at 1.76 mm (same runs): 1385.2 mV and 1464.9 mV.
* MNFS, a 0.42/0.15 µm nfet on RUN that opened the output branch from OUT
  while RUN is low, drawn into the layout (whose own sign-off passed): on the
  schematic 1390.1 mV and 1463.0 mV, and 1385.1 mV with the drawn blocks
  extracted, where the branch's node, left to drift during the hold, lowered
  VREFV by 3 mV when it was joined again. In the draw with every block a
  schematic, one seed at fast_cold idled its rise path above its dead zone
  (the rise dead zone keeps only 2.3σ, listed), held RUN at 0.1 V and cut the
  amplifier off for good, so the output stayed at 1354 mV after a recovery
  from dropout at 1.95 V. A leaky freeze only slows the amplifier in such a
  seed, so MNFS was taken out again.

A freeze that stops the drift without making the amplifier depend on the
rise path's dead zone, such as one that cuts the tail's source and is
released by the sink's current rather than its level, waits for the next
layout of the drawn CA and for the rise dead zone's margin.
