| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG input-referred noise, an estimate from .noise plus sampled kT/C | at most 250 | 90.192 | uVrms | ss_hot | 79.538 | 90.192 | met |
| HCG input-referred noise at typical, an estimate | at most 200 | 88.31 | uVrms | tt | 88.31 | 88.31 | met (stretch) |
