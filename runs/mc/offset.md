| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG output offset after double sampling, untrimmed, sigma over fixed-seed mismatch samples | at most 3 | 1.5362 | mV | tt, sigma of 300 samples | 1.5362 | 1.5362 | met |
