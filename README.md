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
The regulator has no logic.

| Port  | Direction | Range                  | Function |
|-------|-----------|------------------------|----------|
| VIN   | supply    | 1.6 V to 1.95 V        | input, supply of every block, pass-device n-well |
| VOUT  | output    | 1.400 V, 0 to 20 mA    | regulated output, 100 pF in parallel with the load |
| VREF  | input     | 0.700 V, 10 kΩ source  | reference, drives only gates |
| IBIAS | input     | 5.0 µA into the pin    | bias reference |
| VSS   | ground    | 0 V                    | ground and substrate |

## 2 Results

husreg_bias, husreg_ca and husreg_div are drawn in Magic and simulated as
extracted layouts (capacitance only). husreg_ea and husreg_pass are still
schematics, and the wire loads between blocks in `spice/husreg.spice` are
estimates, so the sign-off reports every regulator row as met or missed "on
the schematic". The table gives the worst figure over the five corners
(typical, slow_cold, slow_hot, fast_cold, fast_hot) of `signoff run
signoff/husreg.toml`. The column "extracted" is that run with the three drawn
blocks extracted. The column "schematic" is the same configuration before any
layout existed, with every block a schematic. Mismatch rows draw other seeds
in the two runs, because the drawn blocks have other devices. The model rows
come from the model bench of the extracted run; the model did not exist at
the time of the schematic run.

| Row | Limit | Schematic | Extracted | Where (extracted) |
|-----|-------|-----------|-----------|-------------------|
| Output at 1.6 V, 20 mA | 1385 to 1415 mV | 1399.4 mV | 1399.4 mV | slow_cold |
| Output, 30 mismatch seeds, slow_cold | 1380 to 1420 mV | 1393.5 to 1405.3 mV | 1391.5 to 1406.1 mV | slow_cold |
| Dropout at 20 mA | ≤ 200 mV | 130.0 mV | 130.0 mV | slow_cold |
| Line regulation, 1.6 to 1.95 V | ≤ 2 mV | 0.59 mV | 0.60 mV | slow_cold |
| PSRR at 1 kHz, 20 mA | ≥ 46 dB | 86.2 dB | 80.7 dB | fast_hot |
| Main-loop phase margin | ≥ 45° | 53.9° | 53.7° | slow_hot, 0 mA, 1.95 V |
| All loops at the pass gate | ≥ 45° | 59.2° | 59.3° | slow_hot, 0 mA, 1.95 V |
| Reference-step overshoot | ≤ 5 % | 0 % | 0 % | every corner |
| Quiescent current | ≤ 150 µA | 66.0 µA | 65.9 µA | typical |
| Output after start-up, typical | 1385 to 1415 mV | 1400.0 mV | 1400.0 mV | typical |
| Output after start-up, every corner | 1385 to 1415 mV | 1399.4 mV | 1399.4 mV | slow_cold, 20 mA, 1 ms |
| Start-up peak, 10 µs and 1 ms ramps | ≤ 1470 mV | 1400.1 mV | 1401.8 mV | slow_cold, 0 mA, 1 ms |
| Start-up settling | ≤ 200 µs | 23.1 µs | 24.6 µs | slow_cold, 20 mA, 10 µs |
| Model PSRR at 1 kHz against transistors | ≤ 2 dB | − | 1.01 dB | slow_cold |
| Model undershoot 2 to 20 mA (stretch) | ≤ 80 mV | − | 57.3 mV | slow_hot |
| Model PSRR at 100 kHz (stretch) | ≥ 30 dB | − | 21.0 dB, missed | slow_hot |
| Model phase margin, 0 and 20 mA (own row) | ≥ 45° | − | 56.5° | slow_hot, 0 mA |
| Recovery peak from 1.3 V (own row) | ≤ 1470 mV | 1461.0 mV | 1462.6 mV | fast_hot, 0 mA |
| Recovery settling from 1.3 V (own row) | ≤ 200 µs | 14.3 µs | 12.5 µs | slow_cold, 20 mA |
| Release 20 mA to 0, highest (own row) | ≤ 1470 mV | 1466.5 mV | 1467.7 mV | slow_hot, 1.6 V |
| Release 20 mA to 0, lowest (own row) | ≥ 1385 mV | 1387.9 mV | 1388.6 mV | slow_hot, 1.6 V |
| Input 1.6 to 1.95 V, highest (own row) | ≤ 1470 mV | 1468.7 mV | 1469.2 mV | slow_hot, 0 mA |
| Input 1.6 to 1.95 V, lowest (own row) | ≥ 1385 mV | 1387.2 mV | 1387.7 mV | slow_hot, 0 mA |
| Settling after any step (own rows) | ≤ 200 µs | 3.6 µs | 3.5 µs | slow_hot, 1.95 to 1.6 V |
| Range over the last 50 µs, any step (own rows) | ≤ 2 mV | 0.001 mV | 0.007 mV | fast_hot, 1.6 to 1.95 V |
| Load step 0 to 20 mA, lowest (own stretch row) | ≥ 1320 mV | 1063.5 mV, missed | 1063.4 mV, missed | slow_hot, 1.95 V |
| Input 1.95 to 1.6 V, lowest (own stretch row) | ≥ 1320 mV | 1233.5 mV, missed | 1233.5 mV, missed | slow_hot, 0 mA |
| Load-step undershoot 2 to 20 mA (own stretch row) | ≤ 80 mV | 61.3 mV | 61.6 mV | fast_hot |
| PSRR at 100 kHz (own stretch row) | ≥ 30 dB | 21.2 dB, missed | 21.1 dB, missed | slow_hot |
| Phase margin, 30 seeds, every corner (own row) | ≥ 45° | 37.3°, missed | 52.7° | slow_hot, 0 mA, 1.95 V |
| All loops, 30 seeds, every corner (own row) | ≥ 45° | 58.1° | 58.3° | slow_hot, 0 mA, 1.95 V |
| Release highest, 30 seeds, every corner (own row) | ≤ 1470 mV | 1513.3 mV, missed | 1496.2 mV, missed | slow_cold |
| Release lowest, 30 seeds, every corner (own row) | ≥ 1385 mV | 1380.4 mV, missed | 1381.0 mV, missed | slow_hot |
| Recovery peak, 30 seeds, every corner (own row) | ≤ 1470 mV | 1472.3 mV, missed | 1481.8 mV, missed | fast_hot |
| VREFV − VREF, 30 seeds, every corner (own rows) | −45 to +15 mV | −16.2 to +5.7 mV | −12.6 to +5.8 mV | fast_hot, slow_cold |

The mismatch rows of the parts that act at limits are missed in a few seeds
of 30, because the EA's overshoot excess is off in regulation by only about
3σ of its own mirrors' spread (the EA's design note, section 5). The phase
margin row is met with the extracted blocks only because those runs draw
other seeds; its cause is the same. The runs at the crossings of the
specification's ranges, on the schematic, are in the design note on the
crossings.

The model (model/husreg.va) takes every parameter at each corner from runs
of the blocks themselves (benches/model.tcl). Its PSRR at 1 kHz is within
0.02 dB to 1.01 dB of the transistors', its 2 mA to 20 mA undershoot within
2.4 mV, and cutting Cm to a tenth fails both the transistors' and the model's
phase-margin rows. The datasheet is [doc/datasheet.rst](doc/datasheet.rst),
and the model's design note [doc/husreg_model.rst](doc/husreg_model.rst).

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
(about five minutes on three cores, most of it the dropout sweeps).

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
model's, and the rise path's coupling capacitor tied to VIN instead of its
tap of VOUT, which must fail the release row of the steps testbench. The divider's configuration carries the planted layout
fault, a unit wired into the wrong half, which LVS must report. The fault in
logic has nothing to act on, because husreg has no logic, and stays listed.

CI (`.ci/run`) builds the netlists, layouts and model, runs `make test`, runs
`signoff run` on every configuration in `signoff/`, prints `signoff/pending`
and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. The last whole run of
`.ci/run`, on a fresh clone with an empty HOME, took 604 s on 8 cores, and the
one before it 766 s. Nearly all of it is the sign-off of the regulator, with 30 mismatch seeds at every
corner for the rows of the parts that act at limits, the model bench at every
corner, and the planted faults.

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
| tests/ | measurement tests of the benches (`run.tcl`), of the model's fitting (`model.tcl`) and of the datasheet's readers (`datasheet.tcl`), the stand-ins, and planted faults (`faults/`) |
| tools/blocksim.tcl | one block bench at one corner in plain ngspice |
| layout/ | Magic scripts of the drawn blocks (husreg_bias, husreg_ca, husreg_div) |
| tools/model_lib.tcl | fitting, parameter files and loop margins for the model bench |
| tools/layout_png.py | layout pictures through KLayout (`make pictures`) |
| tools/datasheet.tcl | the datasheet's curves from a sign-off run (`make datasheet`) |
| doc/img/ | layout pictures (tools/layout_png.py) and datasheet curves (tools/datasheet.tcl), both generated |
| doc/datasheet.rst | the datasheet |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design notes, the design review table and notes on design failures |
