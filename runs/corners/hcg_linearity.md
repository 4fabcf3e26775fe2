| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG input span swept at the column input | at least 0.14 | 0.23133 | V | ss_hot | 0.23133 | 0.26178 | met |
| HCG integral nonlinearity over the 0.14 V input, from the best straight line | at most 0.5 | 0.0052505 | % FS | ff_cold | 0.0035476 | 0.0052505 | met |
