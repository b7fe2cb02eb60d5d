.. ============================================================================
.. 34_loop_plot_alias.rst    opened gate break read the joined one
.. ============================================================================

Opened gate break read the joined one
=====================================

The loop bench printed exactly the same gate-break margin with the path's
coupling joined and opened, to every digit, at every load.

Cause. ``let t_gate = {$plot}.t_gate`` runs in the current plot, which was
the one holding the opened gate break, so it overwrote that plot's vector
before it was copied.

Fix. The opened results are copied first. The measurement test loop_sense,
whose stand-in feeds a local path from SENSE, now expects different margins
joined and opened.
