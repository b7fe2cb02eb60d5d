.. ============================================================================
.. 17_loop_sign.rst    loop testbench read the polarity at 1 Hz
.. ============================================================================

Loop testbench read the polarity at 1 Hz
========================================

With the sink in the EA, the loop testbench reported pm_gate_deg of −107.7°
at typical and −113.1° at fast_hot (20 mA, 1.95 V), while the main-loop
margin was 84° to 85° and every transient settled.

Cause. The testbench took the loop as positive feedback whenever the real
part of T at 1 Hz was negative. At the gate break with 20 mA the dominant
pole lies below 1 Hz, so T sits near −90° there and the sign of its real part
is chance, and the sink's leakage through the correction amplifier's
integrator turns the phase by a further 90° below a few hertz.

Fix. The loop is taken as inverted only when its phase lies beyond ±135° both
at the lowest frequency and a decade below its crossing. The measurement's
tests gained a loop whose dominant pole lies below the sweep
(loop_slow_pole), which the old rule failed.
