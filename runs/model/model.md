| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG gain of the model, from block simulations at the same corner, against the transistors | at most 0.5 | 0.13688 | % | ff_cold | 0.10519 | 0.13688 | met on the schematic |
| dynamic range from the model with pixel conversion gains of 160 and 10 uV/e- | at least 100 | 107.39 | dB | tt | 107.39 | 107.39 | met on the schematic (stretch) |
