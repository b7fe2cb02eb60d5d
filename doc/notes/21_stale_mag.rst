.. ============================================================================
.. 21_stale_mag.rst    layout build read back the last run
.. ============================================================================

Layout build read back the last run
===================================

The second build of layout/husreg_ca.tcl started from the cell of the
previous build instead of an empty one.

Cause. The script opens its top cell with load, and Magic reads an existing
husreg_ca.mag from the working folder build/layout, so the new drawing was
painted into the old one.

Fix. Each layout script deletes its own .mag before load, so every build
starts from an empty cell.
