| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole column with the pixel model, full HCG and LCG sequence: worst gain error of the two modes against 6.0 and 0.6 | at most 2 | 0.32647 | % | tt | 0.32647 | 0.32647 | met on the schematic |
| whole column with the pixel model, full HCG and LCG sequence: worst gain error of the two modes against 6.0 and 0.6 | at most 5 | 0.38445 | % | ff_cold | 0.29783 | 0.38445 | met on the schematic |
| HCG gain over LCG gain, 10 within 3% | at least 9.7, at most 10.3 | 9.9892 | V/V | ss_hot | 9.9892 | 10.002 | met on the schematic |
| column power over the readout sequence, current sink and bias tree included | at most 40 | 31.968 | uW | tt | 31.968 | 31.968 | met on the schematic |
| HCG gain over LCG gain in every one of 30 fixed-seed mismatch samples, MIM units and devices | at least 9.7, at most 10.3 | 9.9467 | V/V | tt sample 3 | 9.9467 | 10.01 | met on the schematic |
