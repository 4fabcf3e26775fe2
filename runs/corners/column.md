| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole column with the pixel model, full HCG and LCG sequence: worst gain error of the two modes against 6.0 and 0.6 | at most 2 | 0.29896 | % | tt | 0.29896 | 0.29896 | met |
| whole column with the pixel model, full HCG and LCG sequence: worst gain error of the two modes against 6.0 and 0.6 | at most 5 | 0.62425 | % | ff_cold | 0.26521 | 0.62425 | met |
| HCG gain over LCG gain, 10 within 3% | at least 9.7, at most 10.3 | 10.03 | V/V | ff_cold | 9.9756 | 10.03 | met |
| column power over the readout sequence, current sink and bias tree included | at most 40 | 31.56 | uW | tt | 31.56 | 31.56 | met |
