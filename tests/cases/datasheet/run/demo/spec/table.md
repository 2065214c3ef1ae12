| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power | at least 13 | 9.1 | dBm | ss_cold | 9.1 | 16.3 | missed on the schematic |
| Worst device voltage | at most 2.08 | 2.2 | V | tt part=1 | 2.01 | 2.2 | missed on the schematic |
| Gate distance from the rails | at most 0.1 | 0.02 | V | tt | 0.02 | 0.02 | met on the schematic |
| Reported gain | reported | 3.5 | dB | tt | 3.5 | 3.5 | printed |
| Wake-up time | at most 40 |  | ns |  |  |  | not measured |
