| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG input-referred noise, an estimate from .noise plus sampled kT/C | at most 250 | 100.57 | uVrms | ss_hot | 88.888 | 100.57 | met on the schematic |
| HCG input-referred noise at typical, an estimate | at most 200 | 99.33 | uVrms | tt | 99.33 | 99.33 | met on the schematic (stretch) |
