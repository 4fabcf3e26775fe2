| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG gain of the model, from block simulations at the same corner, against the transistors | at most 0.5 | 0.15 | % | ss_hot | 0.125 | 0.15 | met |
| dynamic range from the model with pixel conversion gains of 160 and 10 uV/e- | at least 100 | 109.1 | dB | tt | 109.1 | 109.1 | met |
