| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LCG clamp-and-divide gain of the network onto the 10-unit ADC capacitor, 0.6 within 5%, slope between column steps | at least 0.57, at most 0.63 | 0.61046 | V/V | ss_cold | 0.60897 | 0.61046 | met |
