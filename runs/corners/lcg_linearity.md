| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LCG input span swept at the column input | at least 1.3 | 1.7918 | V | ss_hot temp=0 vdd=3.0 | 1.7918 | 1.9229 | met on the schematic |
| LCG integral nonlinearity over the 1.3 V input, from the best straight line | at most 0.5 | 0.00054665 | % FS | ff_cold temp=0 vdd=3.0 | 0.00047025 | 0.00054665 | met on the schematic |
