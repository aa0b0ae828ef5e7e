| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Amplifier input offset before trim, sigma of a fixed-seed mismatch run | at most 2 | 1.0709 | mV | tt, sigma of 30 samples | 1.0709 | 1.0709 | met on the schematic |
