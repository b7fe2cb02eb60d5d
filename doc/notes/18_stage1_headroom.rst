.. ============================================================================
.. 18_stage1_headroom.rst    small stage-1 loads moved VREFV with the input
.. ============================================================================

Small stage-1 loads moved VREFV with the input
==============================================

With the EA's stage-1 loads and stage-2 mirrors at 2/2 µm, a 1.6 V to 1.95 V
input step at 20 mA dipped to 1358 mV at typical (steps testbench, schematic).
VREFV − VREF read −23.8 mV at 1.6 V and −3.3 mV at 1.95 V in the regulation
testbench.

Cause. At 20 mA the replica-boosted tail puts about 19 µA in each load, and a
2/2 µm diode then sits near 0.85 V, which leaves the lvt pair with little
drain-source voltage at 1.6 V. The EA's systematic offset changed by 20 mV
with the input, and the correction loop took about 10 µs to follow.

Fix. Loads and stage-2 mirrors of 8/2 µm (pfet 8/1 µm). VREFV − VREF is now
−2.5 mV to −5.5 mV at typical over both input ends and loads.
