| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG input span swept at the column input | at least 0.14 | 0.23156 | V | ss_hot | 0.23156 | 0.26204 | met on the schematic |
| HCG integral nonlinearity over the 0.14 V input, from the best straight line | at most 0.5 | 0.0050545 | % FS | ff_cold | 0.0033854 | 0.0050545 | met on the schematic |
