| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG output step of the settling run, full scale into the 0.5 pF sampling capacitor | at least 0.84 | 0.85062 | V | ss_hot iref=1.2u | 0.85062 | 0.85074 | met |
| HCG output settling to 0.1% after the full-scale step | at most 1.5 | 1.5794 | us | ss_hot iref=0.8u | 1.1623 | 1.5794 | missed |
