.. ============================================================================
.. 31_paths_limit_cycle.rst    the two paths drove each other under mismatch
.. ============================================================================

The two paths drove each other under mismatch
=============================================

With a 16 pF fall coupling and a dead zone of about 1.15 times the fall
path's idle current, the steps bench's release over 30 seeds ended in a limit
cycle in 3 to 5 seeds at every corner, with peaks up to 1583 mV and a late
range up to 70 mV, while every nominal run settled.

Cause. As the release's hold ends, VOUT falls by about 40 mV in a microsecond.
That fall passed the fall path's dead zone, its pull-down turned the pass on,
the rise of VOUT started the sink, and the sink's fall started the next
pull-down.

Fix. The fall coupling was halved to 8 pF and its dead zone raised to about
1.4 times the idle current, so the end of a hold stays inside it, and MNIF and
MNIR let each path hold the other off while it acts. The steps bench over 30
seeds at five corners then settles in every seed (late range 0.001 mV). Runs
with ``signoff sim signoff/husreg.toml steps`` on the schematic.
