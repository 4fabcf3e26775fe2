| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole column with the pixel model, full HCG and LCG sequence: worst gain error of the two modes against 6.0 and 0.6 | at most 2 | 0.64564 | % | tt | 0.64564 | 0.64564 | met on the schematic |
| whole column with the pixel model, full HCG and LCG sequence: worst gain error of the two modes against 6.0 and 0.6 | at most 5 | 0.6536 | % | ss_cold | 0.63677 | 0.6536 | met on the schematic |
| HCG gain over LCG gain, 10 within 3% | at least 9.7, at most 10.3 | 9.9209 | V/V | ff_cold | 9.9209 | 9.9221 | met on the schematic |
| column power over the readout sequence, current sink and bias tree included | at most 40 | 31.96 | uW | tt | 31.96 | 31.96 | met on the schematic |
| HCG gain over LCG gain in every one of 30 fixed-seed mismatch samples, MIM units and devices | at least 9.7, at most 10.3 | 9.8683 | V/V | tt sample 19 | 9.8683 | 9.9793 | met on the schematic |
