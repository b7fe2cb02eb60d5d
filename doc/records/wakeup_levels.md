Wake-up levels over 30 seeds, written by make wakeup-seeds from signoff sim.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest output after EN rises | at most 1470 | 1425.4 | mV | slow_cold en_start=0.0 iload=0.02 vdd=1.6 | 1408.6 | 1425.4 | met on the schematic |
| Settling into 1.400 V +- 15 mV after EN rises | at most 50 | 5.9327 | us | slow_cold en_start=0.0 iload=0.0 vdd=1.6 | 2.0502 | 5.9327 | met on the schematic |
| Output range over the last 50 us after EN rises | at most 2 | 0.002 | mV | slow_hot en_start=0.0 iload=0.0 vdd=1.8 | 0 | 0.002 | met on the schematic |
| Highest output after EN rises, 30 seeds | at most 1470 | 1442.1 | mV | slow_cold en_start=0.0 iload=0.0 vdd=1.6 sample 27 | 1397.9 | 1442.1 | met on the schematic |
| Settling into 1.400 V +- 15 mV after EN rises, 30 seeds | at most 50 | 36.549 | us | slow_cold en_start=0.0 iload=0.0 vdd=1.95 sample 19 | 1.9279 | 36.549 | met on the schematic |
