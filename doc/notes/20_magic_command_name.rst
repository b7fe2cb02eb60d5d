.. ============================================================================
.. 20_magic_command_name.rst    layout helper hid a Magic command
.. ============================================================================

Layout helper hid a Magic command
=================================

The first build of layout/husreg_ca.tcl drew every kit device as an empty
cell.

Cause. The script defined a Tcl procedure named snap to round coordinates to
the grid. Magic has a command of that name, which the kit's device
generators call while they draw, so every generator ran the script's
procedure instead and drew nothing.

Fix. The procedure is named grid. Helper procedures in the layout scripts
take names that Magic does not use.
