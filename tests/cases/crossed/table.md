| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin | at least 45 | 48.25 | deg | sf_hot | 48.25 | 61.5 | met on the schematic |
| Worst stress | at most 2.08 | 2.21 | V | ff_cold part=1 | 1.95 | 2.21 | missed |
