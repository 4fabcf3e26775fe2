| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG output step of the settling run, full scale into the 0.5 pF sampling capacitor | at least 0.84 | 0.8507 | V | ss_hot | 0.8507 | 0.8514 | met on the schematic |
| HCG output settling to 0.1% after the full-scale step | at most 1.5 | 1.2069 | us | ss_hot | 0.8123 | 1.2069 | met on the schematic |
