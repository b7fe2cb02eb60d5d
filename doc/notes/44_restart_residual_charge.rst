.. ============================================================================
.. 44_restart_residual_charge.rst    restart after an interruption to a residual input
.. ============================================================================

Restart after an interruption to a residual input
=================================================

With EN tied to VIN, an input that fell from regulation in 10 µs to 0.1 V,
0.2 V or 0.3 V rather than to 0 V, stayed there for 20 µs and came back in
10 µs peaked at 1526.0 mV at typical with no load after 0.2 V, 1514.2 mV at
fast_hot, 1502.1 mV at fast_cold and 1453.0 mV at slow_cold, and 1470.7 mV at
slow_hot after 0.3 V, against 1470 mV; with 20 mA at most 1424.3 mV
(``signoff sim`` of the start-up bench with v_off, bias, CA and divider
extracted). The restart rows, which took the input to exactly 0 V, passed.

Cause. Through the interruption a node can only fall to about a junction
drop above what is left on VIN. VREFV (29.2 pF) kept 0.68 V after 20 µs at
0.2 V at typical, against 0.42 V to 0.56 V after 0 V. On the return the EA's
bias came up with twice VREFV already at or above VIN, so the EA drove the
pass gate to about 0.1 V, HOLD held VREFV at VREF through MNV, and the
output followed VIN past 1.4 V until the gate had risen by about 1 V. From
the all-zero state VREFV lags behind HOLD, the loop regulates below VIN, and
the same ramp peaked at 1435.1 mV. Two more nodes kept charge: x stayed at
0.4 V to 0.7 V, which kept MPH off, and CD kept the residual voltage across
it, so the delay was already partly run. At fast_cold after 0.3 V HOLD did
not rise at all and the rise path's sink fought the EA with 143 mA.

Attempts, all runs by hand of the start-up deck in signoff's run folders
with its ngspice settings, then ``signoff sim`` of the start-up and steps
benches.

1. CZ lifting a node z with the rising input, MNZ (lvt, 4/0.5 µm, source at
   VSS) emptying VREFV while z is high, z held at VSS by MNZQ (0.42/4 µm,
   gate x) and MNZH (gate HOLD). The 0.1 V and 0.2 V cases were met at
   every corner, but at fast_cold after 0.3 V x's kept charge held z down
   through MNZQ and the sink still fought with 135 mA, and at fast_hot the
   delay, only partly reset, released HOLD 6 µs into the return.
2. MPRZ, driven by the inverse of z, holds the delay node at VIN while z is
   high, and MNZQ is long. At L = 20 µm ngspice found no operating point at
   slow_cold and slow_hot; at 8 µm every row was met, at most 1449.1 mV.
   MNZ, 8/0.5 µm then, leaked 0.25 nA from VREFV to VSS at fast_hot, which
   the CA supplies through its 3.6 µS as an offset: over the 30 seeds of
   release_low_mismatch at fast_hot every seed fell by 0.11 mV to 0.16 mV
   (1384.94 mV to 1384.82 mV at worst), a listed miss made worse. Left out.
3. MNZ's source on zb, the inverse of z, which sits at VIN whenever z is
   low, so MNZ is reverse biased in regulation; MNZB (lvt, 8/0.5 µm) takes
   the current while z is high. The release seeds are as before to 1 µV.
   MNZ at 16/0.5 µm and MNZQ as two 0.42/8 µm devices in series extended
   the cover to 0.4 V at every corner, with the bench's VREF falling with
   the supply; with VREF held at 0.7 V it reaches 0.3 V (the power-down
   note, section 4.3).
4. While HOLD rises, MNV refills VREFV from VREF and for a moment MNZ still
   conducts, and the bench's VREF dipped to 0.23 V at fast_cold (0.42 V
   before). A wide switch in series with MNV, driven by zb, kept VREF off
   MNZ (0.27 V, the rest being the refill itself), but its gate follows VIN
   and coupled the input onto VREFV: PSRR at 1 kHz fell from 91.8 dB to
   82.6 dB at typical and the least PSRR from 10 Hz to 1 kHz from 78.6 dB
   to 77.3 dB at fast_hot (``signoff sim`` of the PSRR bench); a 1/0.5 µm
   switch coupled less but raised the wake-up peak at slow_cold from
   1423.2 mV to 1436.4 mV. Left out.

Fix. Attempt 3 (the power-down note, section 4.3). After it the residual
rows peak at 1447.2 mV at worst (fast_hot, 0.1 V), the restart from 0 V at
1449.2 mV (it was 1451.7 mV) and the start-up from zero at 1449.0 mV, and at
every corner the restart lies within 2 mV of the start-up from zero
(``signoff sim`` of the start-up bench at five corners).
