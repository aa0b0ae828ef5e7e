| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rejection of the rail at 100 Hz | at least 40 | 47.206 | dB | tt | 47.206 | 47.206 | met on the schematic |
