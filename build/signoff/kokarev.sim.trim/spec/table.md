| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trimmed reference at the typical corner | at least 594, at most 606 | 597.72 | mV | tt | 597.72 | 597.72 | met on the schematic |
| Trimmed reference at 27 C, each corner's process and supply | at least 594, at most 606 | 597.72 | mV | tt temp=27 | 597.72 | 597.72 | met on the schematic |
| Shift of code 0 from the middle of the ladder | at least -6.5, at most -5.5 | -6.0424 | % | tt | -6.0424 | -6.0424 | met on the schematic |
| Shift of code 15 from the middle of the ladder | at least 5.5, at most 6.5 | 6.0419 | % | tt | 6.0419 | 6.0419 | met on the schematic |
| Smallest signed step between neighbouring codes; a swapped bit makes it negative | at least 0.6 | 0.8049 | % | tt | 0.8049 | 0.8049 | met on the schematic |
| Largest step between neighbouring codes | at most 1 | 0.8074 | % | tt | 0.8074 | 0.8074 | met on the schematic |
