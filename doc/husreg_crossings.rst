.. ============================================================================
.. husreg_crossings.rst    regulator and blocks at the range crossings
.. ============================================================================

husreg at the crossings of the ranges
=====================================

1 Crossings
-----------

The five sign-off corners pair slow transistors with the low input and high
R and C, and fast transistors with the high input and low R and C. The six
crossings in the table below combine process, input, temperature and
passives otherwise, or use the skewed processes.

============= ======= ====== =========== =====
Crossing      Process Input  Temperature R, C
============= ======= ====== =========== =====
ss_cold_high  ss      1.95 V −40 °C      high
ff_hot_low    ff      1.6 V  85 °C       low
ss_lowrc      ss      1.6 V  27 °C       low
ff_highrc     ff      1.95 V 27 °C       high
sf_cold       sf      1.6 V  −40 °C      high
fs_hot        fs      1.95 V 85 °C       low
============= ======= ====== =========== =====

The regulator was run with ``signoff run`` on a scratch copy of its sign-off
configuration, with the six crossings in place of the five corners. The copy
keeps every row that runs at every corner. It leaves out the rows with
mismatch seeds, the model rows and the two rows set at typical alone
(quiescent current and the typical function row), and it is not kept in the
project. The netlist is the schematic with the estimated wire loads of the
top level, and no layout is extracted. A row that fixes the input runs at
that input at each crossing, so the crossing's own input applies only to
rows that leave it free.

The block testbenches were run with a copy of ``tools/blocksim.tcl`` whose
corner table holds the six crossings. It sets process, input and
temperature, and keeps device resistors and capacitors nominal. None of
these runs is part of the sign-off or of CI.

2 Regulator
-----------

The table gives, for each row of the sign-off configuration that ran, the
worst figure over the six crossings. All figures are schematic figures from
the signoff run on the scratch copy with the crossing corners. Stretch rows
are printed by the sign-off but gate nothing.

====================================== =============== ========= =============================== ======
Row                                    Limit           Worst     Where                           Status
====================================== =============== ========= =============================== ======
**Output**
output at 1.6 V, 20 mA                 1385 to 1415 mV 1398.7 mV sf_cold                         met
**Dropout**
dropout at 20 mA                       ≤ 200 mV        142.8 mV  sf_cold                         met
**Line**
line regulation, 1.6 to 1.95 V         ≤ 2 mV          1.25 mV   sf_cold                         met
**PSRR**
PSRR at 1 kHz, 1.8 V, 20 mA            ≥ 46 dB         87.0 dB   ff_highrc                       met
PSRR at 100 kHz, 20 mA (stretch)       ≥ 30 dB         20.8 dB   ff_highrc                       missed
**Loop margins**
main-loop phase margin                 ≥ 45°           55.7°     ss_lowrc, 0 mA, 1.95 V          met
all loops at the pass gate             ≥ 45°           61.1°     ss_lowrc, 0 mA, 1.95 V          met
reference-step overshoot               ≤ 5 %           0 %       every crossing                  met
**Start-up**
output after start-up                  1385 to 1415 mV 1398.8 mV sf_cold, 20 mA, 1 ms ramp       met
start-up peak                          ≤ 1470 mV       1401.9 mV ss_lowrc, 0 mA, 1 ms ramp       met
start-up settling                      ≤ 200 µs        23.9 µs   sf_cold, 20 mA, 10 µs ramp      met
**Recovery from dropout at 1.3 V**
recovery peak                          ≤ 1470 mV       1461.9 mV fs_hot, 0 mA                    met
recovery settling                      ≤ 200 µs        13.3 µs   sf_cold, 20 mA                  met
**Steps**
undershoot, 2 to 20 mA (stretch)       ≤ 80 mV         60.7 mV   fs_hot                          met
release 20 mA to 0, highest            ≤ 1470 mV       1470.1 mV fs_hot, 1.6 V                   missed
release 20 mA to 0, lowest             ≥ 1385 mV       1387.9 mV ff_highrc, 1.6 V                met
release 20 mA to 0, settling           ≤ 200 µs        3.4 µs    ff_highrc, 1.95 V               met
release 20 mA to 0, late range         ≤ 2 mV          0 mV      every crossing                  met
step 0 to 20 mA, highest               ≤ 1470 mV       1405.7 mV ss_lowrc, 1.6 V                 met
step 0 to 20 mA, lowest (stretch)      ≥ 1320 mV       1082.3 mV fs_hot, 1.95 V                  missed
step 0 to 20 mA, settling              ≤ 200 µs        1.1 µs    fs_hot, 1.6 V                   met
step 0 to 20 mA, late range            ≤ 2 mV          0.001 mV  ff_highrc, 1.6 V                met
input 1.6 to 1.95 V, highest           ≤ 1470 mV       1467.5 mV ss_lowrc, 0 mA                  met
input 1.6 to 1.95 V, lowest            ≥ 1385 mV       1386.9 mV ff_highrc, 0 mA                 met
input 1.6 to 1.95 V, settling          ≤ 200 µs        3.2 µs    ff_highrc, 0 mA                 met
input 1.6 to 1.95 V, late range        ≤ 2 mV          0.001 mV  five crossings                  met
input 1.95 to 1.6 V, highest           ≤ 1470 mV       1421.9 mV ss_lowrc, 0 mA                  met
input 1.95 to 1.6 V, lowest (stretch)  ≥ 1320 mV       1229.2 mV ff_highrc, 0 mA                 missed
input 1.95 to 1.6 V, settling          ≤ 200 µs        3.6 µs    ss_cold_high, 0 mA              met
input 1.95 to 1.6 V, late range        ≤ 2 mV          0.001 mV  ff_hot_low and ff_highrc, 20 mA met
====================================== =============== ========= =============================== ======

Of the 26 gating rows, 25 are met. Of the four stretch rows, the undershoot
row is met and three are missed.

3 Blocks
--------

The table gives the main figures of the block testbenches at each crossing,
from the schematic with nominal R and C (``tclsh tools/blocksim.tcl DECK
-corner CROSSING`` with the crossings added to the corner table). The pass
testbench fixes VIN at 1.6 V and VSD at 200 mV, so only process and
temperature move its figures. The EA testbench runs the open regulator at the
crossing's input with ``-param iload=0`` and ``-param iload=0.02``. The clamp
window is the range of OUT − INP over inputs from 1.2 V to 1.95 V, with INN at
0 V, 0.5 V and 0.65 V for the top and at 1.4 V for the bottom. Every deck ran
without an error.

=========================== ============ ========== ======== ========= ======= =======
Figure                      ss_cold_high ff_hot_low ss_lowrc ff_highrc sf_cold fs_hot
=========================== ============ ========== ======== ========= ======= =======
**Bias**
IBIAS (V)                   0.700        0.590      0.658    0.625     0.656   0.635
VIN − PBIAS (V)             1.227        1.018      1.126    1.107     1.254   0.990
NCAS (V)                    0.855        0.786      0.841    0.800     0.793   0.851
VIN − PCAS (V)              1.529        1.392      1.461    1.454     1.531   1.362
supply (µA)                 9.12         9.19       8.96     9.36      8.95    9.23
**Correction amplifier**
dc_gain_db                  94.4         101.3      97.1     100.1     93.7    99.3
crossover_hz (kHz)          25.7         19.9       21.4     22.3      24.3    20.4
phase_margin_deg            89.1         88.1       88.9     88.6      89.1    88.4
offset_mv                   −0.0002      −0.0001    −0.0007  −0.0003   −0.0013 −0.0001
clamp_high_mv               +22.2        +19.1      +21.0    +19.7     +26.7   +15.8
clamp_low_mv                −52.1        −49.2      −51.9    −43.4     −55.4   −42.6
supply_ua                   7.16         6.54       6.80     6.79      7.16    6.55
**Clamp window**
top, lowest (mV)            +16.5        +18.6      +17.3    +19.5     +21.0   +15.7
top, highest (mV)           +23.5        +20.0      +21.9    +20.9     +35.9   +16.9
bottom, nearest (mV)        −41.0        −43.3      −43.0    −43.4     −44.9   −42.6
bottom, farthest (mV)       −54.2        −50.6      −52.5    −49.2     −55.8   −49.9
**Pass device, VIN 1.6 V**
gate for 20 mA (V)          0.374        0.693      0.477    0.594     0.346   0.691
current, gate 0.3 V (mA)    28.3         52.5       36.1     48.6      25.4    50.9
current, gate 50 mV (mA)    53.2         70.0       55.7     68.9      52.0    67.8
**EA, no load**
Gm of MPB (µS)              53.0         40.4       44.5     44.6      52.2    39.0
R_g (MΩ)                    2.17         1.45       2.39     1.97      2.17    1.05
gm_p (mS)                   0.56         0.35       0.43     0.41      0.55    0.36
tail (µA)                   6.16         6.37       6.07     6.42      6.01    6.31
gate (V)                    1.193        1.343      1.022    1.557     0.781   1.732
**EA, 20 mA**
Gm of MPB (µS)              204          161        183      162       178     143
R_g (kΩ)                    597          514        474      633       503     621
gm_p (mS)                   155          88         98       135       127     121
tail (µA)                   35.6         42.4       39.1     36.3      27.7    38.7
gate (V)                    0.776        0.692      0.477    1.032     0.346   1.127
=========================== ============ ========== ======== ========= ======= =======

At sf_cold the pass gate for 20 mA is 0.346 V in both the pass and the EA
testbench, below the 0.37 V that the design note *husreg bias, pass device
and divider* (section 2) gives as the lowest gate at 20 mA. The clamp
window's top reaches +35.9 mV at sf_cold with a 1.2 V input and falls to
+15.7 mV at fs_hot with a 1.95 V input. Both lie outside the +16.5 mV to
+23.5 mV found at the five corners in *husreg_ca correction amplifier*
(section 6). The EA's operating point at sf_cold and 20 mA converged by true
gmin stepping after dynamic gmin stepping had failed.

4 Missed rows
-------------

Highest output after a 20 mA to 0 load release. The release at fs_hot with a
1.6 V input peaked at 1470.1 mV against at most 1470 mV (schematic, signoff
run on the scratch copy with the crossing corners). The other eleven runs
peaked between 1453.7 mV and 1463.6 mV. This is the only gating row that
misses. The cause was not analysed.

PSRR at 100 kHz (stretch). All six crossings lie between 20.8 dB (ff_highrc)
and 24.1 dB (ss_lowrc) against at least 30 dB (schematic, same run). The row
also misses at the five corners, with 21.2 dB at slow_hot.

Lowest output after a 0 to 20 mA load step (stretch). All twelve runs lie
between 1082.3 mV (fs_hot, 1.95 V) and 1196.8 mV (sf_cold, 1.6 V) against at
least 1320 mV (schematic, same run). The row also misses at the five corners
(*husreg_ea error amplifier*, section 5). The cause at the crossings was not
analysed.

Lowest output after a 1.95 V to 1.6 V input step (stretch). The six runs at no
load lie between 1229.2 mV (ff_highrc) and 1255.7 mV (ss_lowrc) against at
least 1320 mV, and the six at 20 mA between 1349.9 mV and 1363.8 mV, which
meet it (schematic, same run). The row also misses at the five corners
(*husreg_ea error amplifier*, section 5). The cause at the crossings was not
analysed.

5 Steps with the transient path
-------------------------------

After the EA's stage-1 excess gave way to the transient path (*husreg_ea
error amplifier*, section 6), the steps testbench ran once more at the six
crossings, with ``signoff run`` on a scratch configuration that holds the six
crossing corners and the sixteen steps rows and nothing else. The blocks are
as in the sign-off: husreg_bias, husreg_ca and husreg_div extracted,
husreg_ea and husreg_pass schematics. The configuration is not kept in the
project. Every gating row passed, and the table gives the worst figure of
each kind over the six crossings.

========================================= =========== ========= =============================
Row                                       Limit       Worst     Where
========================================= =========== ========= =============================
release 20 mA to 0, highest               ≤ 1470 mV   1446.3 mV fs_hot, 1.6 V
release 20 mA to 0, lowest                ≥ 1385 mV   1387.8 mV fs_hot, 1.6 V
0 to 20 mA, highest                       ≤ 1470 mV   1412.2 mV fs_hot, 1.95 V
input 1.6 to 1.95 V, highest              ≤ 1470 mV   1457.9 mV fs_hot, no load
input 1.6 to 1.95 V, lowest               ≥ 1385 mV   1388.5 mV fs_hot, no load
input 1.95 to 1.6 V, highest              ≤ 1470 mV   1422.6 mV fs_hot, no load
input 1.95 to 1.6 V, lowest               ≥ 1320 mV   1337.4 mV sf_cold, no load
settling after any step                   ≤ 200 µs    5.9 µs    ff_highrc, release, 1.95 V
range over the last 50 µs, any step       ≤ 2 mV      0.007 mV  ff_hot_low, input step up
0 to 20 mA, lowest (stretch)              ≥ 1320 mV   1272.2 mV ff_hot_low, 1.6 V, missed
========================================= =========== ========= =============================

The release at fs_hot, which missed by 0.1 mV before (section 4), now peaks
at 1446.3 mV. The load step from no load still misses its stretch limit at
every crossing, as it does at the five corners.
