| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG gain over LCG gain of the whole column with the strip drawn and extracted, 10 within 3%, slopes between two signal levels | at least 9.7, at most 10.3 | 10.02 | V/V | ff_cold | 9.99 | 10.02 | met |
| gain ratio with the strip alone, without the neighbours that the array gives it, for comparison with strip_ratio | at least 9.7, at most 10.3 | 9.85 | V/V | ss_hot | 9.85 | 9.88 | met (stretch) |
| LCG gain of the strip beside the left end cap against the tile's middle strip | at least -0.2, at most 0.2 | -0.07 | % | ff_cold | -0.07 | -0.06 | met (stretch) |
| LCG gain of the strip beside the right end cap against the tile's middle strip | at least -0.2, at most 0.2 | -0.03 | % | ff_cold | -0.03 | -0.02 | met (stretch) |
