| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG output offset after double sampling, untrimmed, sigma over fixed-seed mismatch samples | at most 3 | 1.8771 | mV | tt, sigma of 30 samples | 1.8771 | 1.8771 | met on the schematic |
