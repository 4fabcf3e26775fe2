| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG output offset after double sampling, untrimmed, sigma over fixed-seed mismatch samples | at most 3 | 1.6092 | mV | tt, sigma of 10 samples | 1.6092 | 1.6092 | met on the schematic |
