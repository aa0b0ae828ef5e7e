| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Box-method drift from -20 to 105 C with the corner's own 27 C trim code | at most 60 | 12.232 | ppm/C | tt temp=27 | 12.232 | 12.232 | met on the schematic |
