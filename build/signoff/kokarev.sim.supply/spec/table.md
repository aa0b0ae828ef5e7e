| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled | at most 6 | 2.8081 | uA | tt | 2.8081 | 2.8081 | met on the schematic |
