| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input offset after calibration, magnitude | at most 1000 | 105.5 | uV | ff_hot sample 12 | 1.63 | 105.5 | met on the schematic |
| Input-referred noise density at 1 kHz | at most 120 | 204.89 | nV/rtHz | ff_hot | 143.71 | 204.89 | missed on the schematic (stretch) |
| Failed checks of the logic testbench | at most 0 |  | checks |  |  |  | not measured |
