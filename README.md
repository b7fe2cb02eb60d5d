# husreg

husreg is a 1.400 V, 20 mA low-dropout regulator for SKY130 that needs no
external capacitor. It runs from a 1.6 V to 1.95 V input over −40 °C to 85 °C
and carries the variable-reference regulator of "Design and implementation of a
low-dropout voltage regulator with a stabilised output using the body-bias
technique" (Dahideh, Aminzadeh and Ghasemi, section 3) to this process. A fast
error amplifier (EA) drives a pfet_01v8 pass array. A slow, well-matched
correction amplifier (CA) compares the divider node with the 0.7 V reference
and trims the EA's reference input, so the DC error is set by the CA. The
published body drive is dropped and the pass device's n-well stays at VIN.

## 1 Block diagram

```
                 VIN ──────────────┬──────────────────────────┐
                                   │                          │
   IBIAS ──► husreg_bias ── bias ──┤                   husreg_pass (pfet_01v8)
                                   │                   gate │ ═Cm═ │
   VREF ─► husreg_ca (+)           │                        │      ├──── VOUT ──► load
   0.7 V      (−)◄──────── VFB ◄───┼──── husreg_div ◄───────┼──────┘
              │ VREFV (clamped)    │                        │
              └──► (−) husreg_ea ──┴──────── gate ──────────┘
                   (+)◄─── VFB
```

The main loop runs from VFB through the EA and the pass device, compensated by
Cm (8 pF) from the pass gate to VOUT, and crosses over near 0.35 MHz at no load
and near 1 MHz at 20 mA. The correction loop crosses over at 20 kHz to 26 kHz.
The regulator has no logic. A mode block, husreg_mode, powers husreg down
while EN is low and holds the loops for the first microseconds after EN rises.

The ports are listed below in the order of the subcircuit, `husreg VIN VOUT
VREF IBIAS VSS EN`.

| Port  | Direction | Range                  | Function |
|-------|-----------|------------------------|----------|
| VIN   | supply    | 1.6 V to 1.95 V        | input, supply of every block, pass-device n-well |
| VOUT  | output    | 1.400 V, 0 to 20 mA    | regulated output, 100 pF in parallel with the load |
| VREF  | input     | 0.700 V, 10 kΩ source  | reference, drives gates, and is switched onto VREFV (29.2 pF) while EN is low and early in a wake-up or a start-up |
| IBIAS | input     | 5.0 µA into the pin    | bias reference |
| VSS   | ground    | 0 V                    | ground and substrate |
| EN    | input     | 0 V to VIN             | high to regulate, low to power down, drives only gates |

## 2 Results

husreg_bias, husreg_ca and husreg_div are drawn in Magic and simulated as
extracted layouts (capacitance only). husreg_ea, husreg_pass and husreg_mode
are still schematics, and the wire loads between blocks in
`spice/husreg.spice` are estimates, so the sign-off reports every regulator
row as met or missed "on the schematic". The table gives the worst figure
over the five corners (typical, slow_cold, slow_hot, fast_cold, fast_hot) of
`signoff run signoff/husreg.toml` in the last whole run of `.ci/run`, with
the three drawn blocks extracted. The model rows come from the model bench
of the same run.

| Row | Limit | Figure | Where |
|-----|-------|--------|-------|
| Output at 1.6 V, 20 mA | 1385 to 1415 mV | 1399.0 mV | slow_cold |
| Output, 30 mismatch seeds, slow_cold | 1380 to 1420 mV | 1391.5 mV at worst | slow_cold |
| Dropout at 20 mA | ≤ 200 mV | 136.4 mV | slow_cold |
| Line regulation, 1.6 to 1.95 V | ≤ 2 mV | 0.98 mV | slow_cold |
| PSRR at 1 kHz, 20 mA | ≥ 46 dB | 80.0 dB | fast_hot |
| Least PSRR from 10 Hz to 1 kHz, 20 mA (own row) | ≥ 46 dB | 78.6 dB | fast_hot |
| Main-loop phase margin | ≥ 45° | 53.8° | typical, 0 mA, 1.95 V |
| All loops at the pass gate | ≥ 45° | 59.4° | typical, 0 mA, 1.95 V |
| Reference-step overshoot | ≤ 5 % | 0 % | every corner |
| Quiescent current | ≤ 150 µA | 64.2 µA | typical |
| Output after start-up, typical | 1385 to 1415 mV | 1400.0 mV | typical |
| Output after start-up, every corner | 1385 to 1415 mV | 1399.0 mV | slow_cold, 20 mA |
| Start-up peak, 10 µs and 1 ms ramps | ≤ 1470 mV | 1449.0 mV | fast_hot, 0 mA, 10 µs |
| Start-up settling | ≤ 200 µs | 2.2 µs | slow_cold, 20 mA, 10 µs |
| Model PSRR at 1 kHz against transistors | ≤ 2 dB | 1.51 dB | slow_hot |
| Model undershoot 2 to 20 mA (stretch) | ≤ 80 mV | 54.6 mV | slow_hot |
| Model PSRR at 100 kHz (stretch) | ≥ 30 dB | 21.3 dB, missed | slow_hot |
| Model phase margin, 0 and 20 mA (own row) | ≥ 45° | 55.8° | fast_hot |
| Recovery peak from 1.3 V (own row) | ≤ 1470 mV | 1405.3 mV | fast_hot, 0 mA |
| Recovery settling from 1.3 V (own row) | ≤ 200 µs | 70.3 µs | slow_cold, 20 mA |
| Peak after a supply interruption, EN tied to VIN (own row) | ≤ 1470 mV | 1449.2 mV | fast_hot, 0 mA, 1 ms at 0 V |
| Settling after a supply interruption (own row) | ≤ 200 µs | 2.2 µs | slow_cold, 0 mA, 200 µs at 0 V |
| Output after a supply interruption (own row) | 1385 to 1415 mV | 1399.0 mV | slow_cold, 20 mA |
| Peak after an interruption to 0.1 to 0.3 V, EN tied to VIN (own row) | ≤ 1470 mV | 1447.2 mV | fast_hot, 0 mA, 20 µs at 0.1 V |
| Settling after an interruption to 0.1 to 0.3 V (own row) | ≤ 200 µs | 2.1 µs | slow_cold, 0 mA, 20 µs at 0.1 V |
| Output after an interruption to 0.1 to 0.3 V (own row) | 1385 to 1415 mV | 1399.0 mV | slow_cold, 20 mA |
| Release 20 mA to 0, highest (own row) | ≤ 1470 mV | 1449.0 mV | slow_hot, 1.6 V |
| Release 20 mA to 0, lowest (own row) | ≥ 1385 mV | 1387.8 mV | fast_hot, 1.6 V |
| Load step 0 to 20 mA, highest (own row) | ≤ 1470 mV | 1408.1 mV | slow_cold, 1.95 V |
| Input 1.6 to 1.95 V, highest (own row) | ≤ 1470 mV | 1460.9 mV | slow_hot, 0 mA |
| Input 1.6 to 1.95 V, lowest (own row) | ≥ 1385 mV | 1388.5 mV | fast_hot, 0 mA |
| Input 1.95 to 1.6 V, lowest (own row, binding since it is met) | ≥ 1320 mV | 1340.6 mV | fast_cold, 0 mA |
| Settling after any step (own rows) | ≤ 200 µs | 5.0 µs | slow_hot, release, 1.95 V |
| Range over the last 50 µs, any step (own rows) | ≤ 2 mV | 0.007 mV | fast_hot, 1.6 to 1.95 V |
| Load step 0 to 20 mA, lowest (own stretch row) | ≥ 1320 mV | 1269.1 mV, missed | slow_hot, 1.6 V |
| Load-step undershoot 2 to 20 mA (own stretch row) | ≤ 80 mV | 56.0 mV | slow_hot |
| PSRR at 100 kHz (own stretch row) | ≥ 30 dB | 21.7 dB, missed | slow_hot |
| EN rising threshold (own rows) | 0.4 to 1.2 V | 0.841 to 0.949 V | slow_hot, fast_cold |
| EN falling threshold (own rows) | 0.4 to 1.2 V | 0.521 to 0.764 V | slow_cold, fast_hot |
| EN hysteresis (own row) | ≥ 50 mV | 137.7 mV | fast_hot |
| Current into VIN with EN low, typical (own row) | ≤ 1 µA | 0.0024 µA | typical, 0 mA |
| Current into VIN with EN low (own row) | ≤ 10 µA | 0.206 µA, IBIAS taking 5.19 µA | fast_hot, 0 mA |
| Output 200 µs after EN falls (own row) | ≤ 50 mV | 0.119 mV | fast_hot, 0 mA |
| Highest output after EN falls (own row) | ≤ 1470 mV | 1400.1 mV | fast_hot, 0 mA |
| Least current into VIN after EN falls (own row) | ≥ −1 µA | 0.0012 µA | slow_cold, 20 mA |
| Highest output after a 1 µs EN low pulse (own row) | ≤ 1470 mV | 1423.2 mV | slow_cold, 20 mA |
| Least current into VIN after a 1 µs EN low pulse (own row) | ≥ −1 µA | −0.051 µA | fast_cold, 20 mA |
| Wake-up peak (own row) | ≤ 1470 mV | 1425.4 mV | slow_cold, 20 mA |
| Wake-up settling into ±15 mV (own row) | ≤ 50 µs | 5.9 µs | slow_cold, 0 mA |
| Range over the last 50 µs after any EN event (own rows) | ≤ 2 mV | 0.013 mV | slow_hot, 1 µs pulse at 20 mA |
| Wake-up peak, 30 seeds at slow_cold and slow_hot (own row) | ≤ 1470 mV | 1442.1 mV | slow_cold, 0 mA |
| Wake-up settling, 30 seeds at slow_cold and slow_hot (own row) | ≤ 50 µs | 32.0 µs | slow_cold, 0 mA |

The rows over 30 mismatch seeds ran in CI with the three drawn blocks
extracted. The draw with every block a schematic (`signoff sim
signoff/husreg.toml BENCH --corner C --schematic`), which draws other seeds,
was last run on a netlist that still had the correction amplifier's output
switch of design failure note 41 and is not quoted; it was not run again on
this netlist.

| Row over 30 seeds, every corner | Limit | Extracted draw |
|------|-------|------------|
| Phase margin, no load | ≥ 45° | 52.9° (typical, 1.95 V) |
| All loops at the gate, no load | ≥ 45° | 58.3° (fast_hot, 1.95 V) |
| Release highest | ≤ 1470 mV | 1457.9 mV (slow_hot) |
| Release lowest | ≥ 1385 mV | 1384.9 mV (fast_hot), missed in 2 of 150, listed |
| Release, range over the last 50 µs | ≤ 2 mV | 0.001 mV |
| Recovery peak from 1.3 V | ≤ 1470 mV | 1425.6 mV (slow_cold) |
| VREFV − VREF | −45 to +15 mV | −12.0 to +5.8 mV |

The parts that act at limits are judged against the architecture's rule of
6σ of margin by their own testbenches over 30 seeds at every corner: the
dropout detector (8.3σ at worst, met), the fall dead zone of the transient
path (7.0σ at worst, met), the CA's window clamp (3.7σ at its top edge,
4.1σ at its bottom edge, missed, with every seed's margin above 10.6 mV) and
the rise dead zone of the transient path (2.3σ, missed). The path's gate
pull-down on a single 20 mV fall in 100 ns is below 0.001 µA against 20 µA
(missed). The misses are listed with their reasons.

The model (model/husreg.va) takes every parameter at each corner from runs
of the blocks themselves (benches/model.tcl), the transient path's from runs
of the EA with SENSE driven on its own, and the power-down and wake-up
parameters from runs of husreg_mode. In the sign-off run its PSRR at 1 kHz is
within 0.52 dB to 1.51 dB of the transistors' (within 1.00 dB at 300 Hz and
3 kHz), its 2 mA to 20 mA undershoot within 2.2 mV, its 0 to 20 mA undershoot
within 4.8 mV to 13.0 mV, and its wake-up settling within 0.76 µs and its
wake-up peak within 3.6 mV of the transistors'. Cutting Cm to a tenth fails
both the transistors' and the model's phase-margin rows. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst), the model's design note
[doc/husreg_model.rst](doc/husreg_model.rst), and the note on power-down
and wake-up [doc/husreg_mode.rst](doc/husreg_mode.rst).

Each drawn block has its own configuration with one row on the block alone,
judged on its extracted layout with 30 mismatch seeds or at the five corners.
The figures come from `signoff run signoff/BLOCK.toml`.

| Block | Row | Limit | Extracted | Area |
|-------|-----|-------|-----------|------|
| husreg_ca | input offset in its loop, 30 seeds | ±5 mV | −4.09 to +3.42 mV | 32,275 µm² |
| husreg_div | ratio error, 30 seeds | ±0.15 % | −0.086 to +0.040 % | 8,871 µm² |
| husreg_bias | unit pfet source on PBIAS | 0.9 to 1.1 µA | 0.970 to 1.056 µA | 782 µm² |

The layouts are shown in [the CA's design note](doc/husreg_ca.rst) and
[the note on the other blocks](doc/husreg_blocks.rst): ![husreg_ca](doc/img/husreg_ca.png)
![husreg_div](doc/img/husreg_div.png) ![husreg_bias](doc/img/husreg_bias.png)

The open items, with their reasons, are in `signoff/pending`, which CI prints.

## 3 Use

The two commands below do all the set-up. They need the tools of section 5
and the sky130A kit under `$PDK_ROOT`.

```
make sim      # netlists the cells, runs the start-up bench at typical, prints VOUT
make test     # runs the measurement tests of the benches
```

`make` alone builds the netlists, the layouts and the Verilog-A model into
build/, `make signoff` runs the sign-off of the regulator, `make pictures`
redraws the layout pictures in doc/img from the built layouts, and `make
datasheet` redraws the datasheet's curves in doc/img from the last sign-off
run of the regulator. Its replayed decks run three at a time under `xargs`
(about five minutes on three cores, most of it the dropout sweeps). `make
datasheet FIGURES=wakeup` redraws the named curves alone, for which a
`signoff sim` of their own testbenches into build/signoff/husreg is enough.
`make wakeup-corners` runs the wake-up at all five corners and records the
two worst in `signoff/wakeup_corners.txt`, which the wake-up rows over seeds
use, and `make wakeup-seeds` runs the wake-up over 30 seeds at those corners
at three input levels and two slower EN edges, too long for CI, and records
the tables in doc/records/.

## 4 Sign-off

The project's sign-off is the `signoff` command installed on this machine
(`signoff help`). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that every failing item is on the pending list. The configuration
of the regulator is `signoff/husreg.toml`, which includes the locked limits
`signoff/husreg.limits.toml` unchanged and adds the project's own rows. Each
drawn block has its own configuration of kind analog
(`signoff/husreg_bias.toml`, `signoff/husreg_ca.toml`,
`signoff/husreg_div.toml`), which checks DRC in KLayout's deck and Magic's
full rules, LVS and the capacitance extraction, and holds one row on the block
alone. The regulator's configuration carries three planted circuit faults:
the CA's inputs swapped, which must fail the output row, Cm cut to a tenth,
entered twice so that it must fail both the transistors' phase margin and the
model's, the rise path's coupling capacitor tied to VIN instead of its
tap of VOUT, which must fail the release row of the steps testbench, and one
inversion too many in the EN input's buffers of husreg_mode, which holds the
regulator off with EN high and must fail the output row. The divider's configuration carries the planted layout
fault, a unit wired into the wrong half, which LVS must report. The fault in
logic has nothing to act on, because husreg has no logic, and stays listed.

CI (`.ci/run`) builds the netlists, layouts and model, runs `make test`, runs
`signoff run` on every configuration in `signoff/`, prints `signoff/pending`
and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. The last whole run of
`.ci/run`, on a fresh clone with an empty HOME, took 2069 s on 8 cores,
over the 30 minutes of the run budget (listed in `signoff/pending`); the
same circuits, benches and rows took 1336 s on a faster machine, where a
single wake-up run of the enable bench took about 4 s against 7.1 s on
this one. Nearly all of it is the sign-off of the regulator: 1569 s of
rows, with 30 mismatch seeds at every corner for the rows of the parts that
act at limits and for the margin and path testbenches, 30 seeds of the
wake-up at its two worst corners, the restart rows and the model bench at
every corner, and 443 s of planted faults, most of it the model bench again
at every corner with Cm cut to a tenth. The dropout bench's sweep alone
took 203 s to 294 s a corner (the times of its run folders, with the other
benches running beside it), because ngspice steps gmin at each of its 651
points. The same CI took 3329 s on a machine where that wake-up run took
11.4 s.

## 5 Tools

| Tool | Use |
|------|-----|
| signoff | sign-off runs and single benches (`signoff sim signoff/husreg.toml BENCH --corner typical`) |
| ngspice 45 | every simulation |
| xschem | netlists of the leaf schematics |
| Magic 8.3 | layouts, drawn from the kit's device generators by one Tcl script per block |
| KLayout, Netgen | DRC and LVS inside `signoff run`; KLayout also draws the layout pictures |
| OpenVAF | compiles the Verilog-A model for ngspice |
| gnuplot | the datasheet's curves (`make datasheet`) |
| Tcl 8.6 with tcllib, GNU make | scripts, tests and build |

## 6 Files

| Path | Contents |
|------|----------|
| xschem/ | leaf schematics and symbols (`symbols.tcl` writes the symbols) |
| spice/husreg.spice | top level, hand-written, with estimated wire loads |
| benches/ | sign-off testbenches; benches/blocks/ holds block testbenches |
| model/husreg.va | Verilog-A model of the regulator, one module with the ports of husreg |
| benches/model.tcl | the model's command bench: block runs, parameters, model and transistors side by side |
| benches/margins.spice | margins of the dropout detector and of the CA's window clamp in regulation, for the rows over 30 seeds |
| benches/path.spice | the EA's transient path with VOUT and the gate held: dead zones, edge currents and idle current |
| benches/startup.spice | start-up from zero, recovery from dropout at 1.3 V, and the return of the supply after an interruption to 0 V or to a residual level with EN tied to VIN |
| benches/enable.spice, benches/en_input.spice | power-down, wake-up and EN events; EN's thresholds and hysteresis |
| tools/worst_corners.tcl | the two worst corners of an event from a sign-off table (`make wakeup-corners`) |
| doc/records/ | recorded results of make targets too long for CI (`make wakeup-seeds`) |
| tests/ | measurement tests of the benches (`run.tcl`), of the model's fitting (`model.tcl`) and of the datasheet's readers (`datasheet.tcl`), of the wake-up corner ranking (`corners.tcl`), the stand-ins, and planted faults (`faults/`) |
| tools/blocksim.tcl | one block bench at one corner in plain ngspice |
| layout/ | Magic scripts of the drawn blocks (husreg_bias, husreg_ca, husreg_div); husreg_ea, husreg_pass and husreg_mode are schematics |
| tools/model_lib.tcl | fitting, parameter files and loop margins for the model bench |
| tools/layout_png.py | layout pictures through KLayout (`make pictures`) |
| tools/datasheet.tcl | the datasheet's curves from a sign-off run (`make datasheet`) |
| doc/img/ | layout pictures (tools/layout_png.py) and datasheet curves (tools/datasheet.tcl), both generated |
| doc/datasheet.rst | the datasheet |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design notes, the design review table and notes on design failures |
