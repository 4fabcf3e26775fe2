| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG output settles to 0.1% after a full-scale step through the pixel follower, with the sink drawn and extracted | at most 1.5 | 1.3276 | us | ss_hot | 0.88942 | 1.3276 | met |
