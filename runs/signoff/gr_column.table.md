| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG gain over LCG gain of the whole column with the strip drawn and extracted, 10 within 3%, slopes between two signal levels | at least 9.7, at most 10.3 | 10.015 | V/V | ff_cold | 9.987 | 10.015 | met |
