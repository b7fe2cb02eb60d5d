.. ============================================================================
.. 27_blackman_low_frequency.rst    model loop gain wrong at low frequency
.. ============================================================================

Model loop gain wrong at low frequency
======================================

The model's return ratio, formed from its output impedance at full and half
EA transconductance, rose with frequency at 20 mA below 10 kHz, and the
margin routine refused it.

Cause. The two-point form holds when no loop through the transconductance is
left with the output shorted. Below about 10 kHz the dropout detector's
leakage and the correction amplifier's integrator close one through the gate,
so the impedance no longer scales as the form assumes. The detector's
leakage was also too large then, because its fit ran over the whole curve.

Fix. The model's loop sweep starts at 10 kHz. The short-circuit loop runs
through VREFV, whose 30 pF has taken its gain well below unity there, while
the main loop's crossover lies at 0.27 MHz to 1.3 MHz. The detector is now
fitted on its tail.
