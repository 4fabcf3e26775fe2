| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG gain of the model, from block simulations at the same corner, against the transistors | at most 0.5 | 0.18376 | % | ff_cold | 0.14368 | 0.18376 | met |
| dynamic range from the model with pixel conversion gains of 160 and 10 uV/e- | at least 100 | 108.16 | dB | tt | 108.16 | 108.16 | met (stretch) |
