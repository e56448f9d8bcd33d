| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain of the drawn core | at least 70 | 79.909 | dB | ff_hot vin=0.01 | 79.909 | 97.077 | met |
