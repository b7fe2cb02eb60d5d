.. ============================================================================
.. 42_clamp_seed_in_regulation.rst    window clamp acting in one seed
.. ============================================================================

Window clamp acting in one seed
===============================

With the output switch of design failure note 41 in the correction
amplifier, one seed of 30 held its clamp's top edge 8.2 mV above VREF while
its VREFV settled 8.3 mV above VREF.
The clamp then acted in regulation: its margin row fell to −0.09 mV at
fast_cold, and the main loop's phase margin of the same seed read −176° at
fast_hot, 1.95 V, with a crossover near 18 kHz (the loop at the gate still
gave 59.7°).

Cause. The top edge lay 13 mV to 18 mV above VREF on average with a spread of
about 4 mV (1σ), against a spread of VREFV of about 5 mV, so the clamp's
margin was about 3σ (design review and signoff/pending). Adding a device to
the netlist changed the seeds' draws, and this draw found the tail.

Fix. MN12, the high side's sink, went from 2.3/2 µm to 2.45/2 µm, which
raises the edge by about 5 mV: with the switch, over 30 seeds at every
corner, the least margin was 2.4 mV and the spread over mean 0.270 at worst
(3.7σ, still short of 6σ and listed). The switch was taken out again and
MN12 kept. The edge stays below the +30 mV at which the regulator rang
after recovery from dropout (design failure note 10); the recovery rows moved
by less than 0.1 µs. The layout was drawn again. Runs with ``signoff sim
signoff/husreg.toml margins loop steps startup regulation`` at five corners
with the drawn blocks extracted.
