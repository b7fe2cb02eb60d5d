.. ============================================================================
.. 23_compatibility_mode.rst    model runs outside sign-off disagreed
.. ============================================================================

Model runs outside sign-off disagreed
=====================================

The model bench, run by hand with the header and cells of a sign-off run,
gave the transistors 92.2 dB of PSRR at 1 kHz at typical. The same bench
under ``signoff sim`` gave 94.6 dB, and the model's own figure moved by 3 dB.

Cause. Sign-off starts every ngspice run with a start-up file that sets
``ngbehavior=hsa``, and the kit's models give slightly different devices in
that mode. The runs by hand had no start-up file.

Fix. Runs by hand point SPICE_USERINIT_DIR at the start-up folder of a
sign-off run. The bench itself takes whatever sign-off gives it, so its block
runs, model runs and transistor runs always share one mode.
