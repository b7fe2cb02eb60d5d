Wake-up edges over 30 seeds, written by make wakeup-seeds from signoff sim.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest output after EN rises | at most 1470 | 1425.4 | mV | slow_cold en_start=0.0 iload=0.02 t_edge=1e-05 | 1417.8 | 1425.4 | met on the schematic |
| Settling into 1.400 V +- 15 mV after EN rises | at most 50 | 11.36 | us | slow_cold en_start=0.0 iload=0.0 t_edge=1e-05 | 3.7216 | 11.36 | met on the schematic |
| Output range over the last 50 us after EN rises | at most 2 | 0.002 | mV | slow_hot en_start=0.0 iload=0.0 t_edge=1e-05 | 0 | 0.002 | met on the schematic |
| Highest output after EN rises, 30 seeds | at most 1470 | 1442.1 | mV | slow_cold en_start=0.0 iload=0.0 t_edge=1e-06 sample 27 | 1402.9 | 1442.1 | met on the schematic |
| Settling into 1.400 V +- 15 mV after EN rises, 30 seeds | at most 50 | 37.399 | us | slow_cold en_start=0.0 iload=0.0 t_edge=1e-05 sample 19 | 2.4972 | 37.399 | met on the schematic |
