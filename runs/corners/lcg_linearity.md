| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LCG input span swept at the column input | at least 1.3 | 1.5426 | V | ss_hot temp=0 vdd=3.0 | 1.5426 | 1.6548 | met |
| LCG integral nonlinearity over the 1.3 V input, from the best straight line | at most 0.5 | 0.00057391 | % FS | ff_cold temp=0 vdd=3.0 | 0.00042208 | 0.00057391 | met |
