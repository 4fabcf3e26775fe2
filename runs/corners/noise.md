| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG input-referred noise, an estimate from .noise plus sampled kT/C | at most 250 | 98.932 | uVrms | ss_hot | 87.445 | 98.932 | met on the schematic |
| HCG input-referred noise at typical, an estimate | at most 200 | 97.514 | uVrms | tt | 97.514 | 97.514 | met on the schematic (stretch) |
