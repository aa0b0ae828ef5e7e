| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref within 1% of its final value after enable, following a 10 us supply ramp | at most 200 | 40.566 | us | tt cload=5p temp=105 | 15.744 | 40.566 | met on the schematic |
