| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage gain | at least 10 | 19.2 | dB | ss_cold | 19.2 | 21 | met on the schematic |
| noise figure | at most 6 | 3.6 | dB | ff_hot | 3.4 | 3.6 | met on the schematic |
| hold offset | at least -6, at most 6 | 4.6 | mV | ff_hot, 3sigma of 40 samples | -3.5 | 4.6 | met on the schematic |
| model peak gain error | at least -1, at most 1 |  | dB |  |  |  | not measured |
| IIP3 | at least -15 | -3.2 | dBm | tt | -3.2 | -3.2 | met on the schematic (stretch) |
| held level error | at most 1 | 1.8 | mV | ss_cold | 0.7 | 1.8 | missed on the schematic |
