| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG input-referred noise of the column with the bias block drawn and extracted, an estimate from .noise plus sampled kT/C | at most 250 | 92 | uVrms | ss_hot | 82 | 92 | met |
