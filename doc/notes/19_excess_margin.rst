.. ============================================================================
.. 19_excess_margin.rst    overshoot excess too close to regulation
.. ============================================================================

Overshoot excess too close to regulation
========================================

Over 30 seeds at every corner the sign-off run gave a main-loop margin of
37.3° in one run of 300 at no load, release peaks up to 1513.3 mV and dips
to 1380.4 mV, with the same netlist that meets every steps row at the five
corners.

Cause. The excess threshold is a 1.25 ratio of the EA's stage-1 currents plus
a 0.5 µA dead zone. At balance the ratio already sits near 1.1 at no load,
from the drain voltages of the stage-2 mirrors, and its spread over seeds is
about 10 % (1σ) from six mirror pairs of 4 µm² to 16 µm². In a few seeds the
excess is on in regulation, the sink and the boost join the loop, and in
every seed the instant at which the excess takes over in a release moves.

Not fixed. Four times the mirror area gave 6.6σ but slowed the excess, and
every larger threshold raised the release peak past 1470 mV at nominal
corners (the EA's design note, section 5). The mismatch rows and the rule
stand listed in signoff/pending with their best figures.
