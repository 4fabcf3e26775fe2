| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG gain over LCG gain of the whole column with the strip drawn and extracted, 10 within 3%, slopes between two signal levels | at least 9.7, at most 10.3 | 10.03 | V/V | ff_cold | 9.9756 | 10.03 | met |
| gain ratio with the strip alone, without the neighbours that the array gives it, for comparison with strip_ratio | at least 9.7, at most 10.3 | 9.8539 | V/V | ss_hot | 9.8539 | 9.8834 | met (stretch) |
| LCG gain of the strip beside the left end cap against the tile's middle strip | at least -0.2, at most 0.2 | -0.069259 | % | ff_cold | -0.069259 | -0.057473 | met (stretch) |
| LCG gain of the strip beside the right end cap against the tile's middle strip | at least -0.2, at most 0.2 | -0.021783 | % | ff_cold | -0.021783 | -0.018047 | met (stretch) |
