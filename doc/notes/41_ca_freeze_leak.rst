.. ============================================================================
.. 41_ca_freeze_leak.rst    correction amplifier not frozen at hot corners
.. ============================================================================

Correction amplifier not frozen at hot corners
==============================================

After the pass array went to L = 0.18 µm, the lowest output after a 20 mA
release fell to 1384.94 mV at fast_hot in two seeds of 150, against
1385 mV (sign-off run with the drawn blocks extracted).

Cause. During the 2 µs to 4 µs in which the rise path holds VOUT about
25 mV high, the correction amplifier lowered VREFV by 5 mV to 7 mV, and the
output repeated that twice over once the hold ended (design failure note
32). RUN was low, but MPFZ, a pfet with its n-well at VIN, let the tail fall
only to about 0.96 V, where the low-threshold pair still conducts. Block
runs of the amplifier with RUN at VSS kept 13 % of its transconductance at
slow_cold and 91 % at fast_hot.

Fix. MNFS, a 0.42/0.15 µm nfet with its gate on RUN, opens the output
branch from OUT while RUN is low. Four earlier attempts strengthened the
tail's pull instead, on the schematic with 30 seeds at fast_hot and slow_hot:
MPFZ as a 4/0.5 µm lvt device gave a lowest output of 1390.2 mV but a
highest of 1472.8 mV, because the tail then fell far and kicked VFB through
the pair's gates; MPFZ with its n-well on the tail gave 1387.1 mV and
1468.7 mV; MPFZ at 8/0.5 µm gave 1385.2 mV and 1467.9 mV; a 1.76 mm pass array
gave 1385.2 mV and 1464.9 mV. With MNFS the same runs give 1390.1 mV and
1463.0 mV. The layout was drawn again (32,509 µm²), and its own sign-off
passes DRC, LVS and the offset row (−3.56 mV to +3.22 mV over 30 seeds).
