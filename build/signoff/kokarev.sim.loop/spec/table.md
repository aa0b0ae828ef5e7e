| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Core loop phase margin with Vref loaded by 0.1 pF and by 5 pF | at least 55 | 89.369 | deg | tt cload=5p | 89.369 | 89.385 | met on the schematic |
