| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG input-referred noise, an estimate from .noise plus sampled kT/C | at most 250 | 89.938 | uVrms | ss_hot | 79.322 | 89.938 | met |
| HCG input-referred noise at typical, an estimate | at most 200 | 88.061 | uVrms | tt | 88.061 | 88.061 | met (stretch) |
