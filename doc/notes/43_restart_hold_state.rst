.. ============================================================================
.. 43_restart_hold_state.rst    restart after a supply interruption
.. ============================================================================

Restart after a supply interruption
===================================

With EN tied to VIN, an input that fell from regulation to 0 V in 10 µs,
stayed there and came back in 10 µs gave a peak of 1646.0 mV at fast_hot
with no load after 200 µs at 0 V, 1583.9 mV after 20 µs and 1535.4 mV after
1 ms, against 1470 mV; from the all-zero state the same ramp peaks at
1448.6 mV. slow_hot, the only other corner run at its own input, stayed at
or below 1400.2 mV (``signoff sim`` of the start-up bench with off_us, bias,
CA and divider extracted). At 1.95 V slow_hot reached 1589.2 mV (the same
deck run by hand at that input).

Cause. EN falls with the supply, so husreg_mode never sees EN low and MND
never reset the delay node, which charged towards VIN. With no supply the
node can only leak away through MPD's drain junction, and it still held
0.30 V after 200 µs, VREFV 0.32 V. On the return the inverter MPH (0.42/2 µm)
had 0.3 V less drive and lost to MPD, which charged the node again while
the bias came up, so HOLD stayed near 0 V until VIN passed 1.6 V. The armed
rise path read the output's rise as an overshoot and sank from VOUT, the EA
held the pass device on against it (the input drew up to 106.6 mA, the same
deck run by hand), and when HOLD finally rose MNXH cut the sink within a
microsecond and the pass current went into 100 pF.

Fix. The delay runs the other way and its capacitor is referred to VIN. CD
(2 pF) lies between the delay node and VIN; MPR holds the node at VIN while
EN is low, and MND, a copy of the IBIAS diode, discharges it once the bias
flows. Any supply ramp carries the node up with VIN, so a return after an
interruption starts the delay from the state that EN low leaves: after 200
µs at 0 V the node sat 0.07 V below VIN. The inverter MPX/MNX turns the node
into x, and MPH, now 1/0.5 µm with x at VSS, raises HOLD from VIN of about
0.9 V on. MND at 0.42/2.5 µm keeps the release of VREFV within −3.2 µs to
+5.0 µs of the former timing at the five corners (enable bench). After the
fix the restart peaks at 1451.7 mV at worst (fast_cold, no load, 20 µs at 0
V) and settles within 1.7 µs, and at 1.95 V every corner stays at or below
1457.2 mV (the same deck run by hand at that input). HOLD now rises earlier
in a start-up from zero as well, so VREFV reaches VREF earlier in the ramp:
the 10 µs start-up at typical peaks at 1435.1 mV instead of 1417.0 mV, and
the worst corner, fast_hot, at 1449.1 mV instead of 1448.6 mV.
