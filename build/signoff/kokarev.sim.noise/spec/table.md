| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output spot noise at 1 kHz, from .noise | at most 1 | 1.6164 | uV/rtHz | tt | 1.6164 | 1.6164 | missed on the schematic (stretch) |
