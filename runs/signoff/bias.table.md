| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG input-referred noise of the column with the bias block drawn and extracted, an estimate from .noise plus sampled kT/C | at most 250 | 90.215 | uVrms | ss_hot | 79.557 | 90.215 | met |
