| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG output step of the settling run, full scale into the 0.5 pF sampling capacitor | at least 0.84 | 0.85004 | V | ss_cold | 0.85004 | 0.85094 | met on the schematic |
| HCG output settling to 0.1% after the full-scale step | at most 1.5 | 1.2995 | us | ss_hot | 0.88667 | 1.2995 | met on the schematic |
