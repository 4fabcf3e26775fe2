| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole column with the pixel model, full HCG and LCG sequence: worst gain error of the two modes against 6.0 and 0.6 | at most 2 | 0.29896 | % | tt | 0.29896 | 0.29896 | met |
| whole column with the pixel model, full HCG and LCG sequence: worst gain error of the two modes against 6.0 and 0.6 | at most 5 | 0.62425 | % | ff_cold | 0.26521 | 0.62425 | met |
| HCG gain over LCG gain, 10 within 3% | at least 9.7, at most 10.3 | 10.03 | V/V | ff_cold | 9.9756 | 10.03 | met |
| HCG input-referred noise, an estimate from .noise plus sampled kT/C | at most 250 | 89.938 | uVrms | ss_hot | 79.322 | 89.938 | met |
| LCG input span swept at the column input | at least 1.3 | 1.5426 | V | ss_hot temp=0 vdd=3.0 | 1.5426 | 1.6548 | met |
| LCG integral nonlinearity over the 1.3 V input, from the best straight line | at most 0.5 | 0.00053871 | % FS | ff_cold temp=0 vdd=3.0 | 0.00040733 | 0.00053871 | met |
| HCG input span swept at the column input | at least 0.14 | 0.23133 | V | ss_hot | 0.23133 | 0.26178 | met |
| HCG integral nonlinearity over the 0.14 V input, from the best straight line | at most 0.5 | 0.0052819 | % FS | ff_cold | 0.0035612 | 0.0052819 | met |
| HCG output step of the settling run, full scale into the 0.5 pF sampling capacitor | at least 0.84 | 0.85051 | V | ss_cold | 0.85051 | 0.85215 | met |
| HCG output settling to 0.1% after the full-scale step | at most 1.5 | 1.3601 | us | ss_hot | 0.91532 | 1.3601 | met |
| HCG output offset after double sampling, untrimmed, sigma over fixed-seed mismatch samples | at most 3 | 1.9989 | mV | tt, sigma of 30 samples | 1.9989 | 1.9989 | met |
| column power over the readout sequence, current sink and bias tree included | at most 40 | 31.56 | uW | tt | 31.56 | 31.56 | met |
| OTA loop phase margin in the HCG amplify configuration with its loads | at least 60 | 100.67 | deg | ff_cold | 100.67 | 102.1 | met |
| OTA loop phase margin in unity-gain reset, at the lightest load of the readout sequence | at least 60 | 79.027 | deg | ff_cold | 79.027 | 80.78 | met |
| HCG gain of the model, from block simulations at the same corner, against the transistors | at most 0.5 | 0.18381 | % | ff_cold | 0.14334 | 0.18381 | met |
| HCG input-referred noise at typical, an estimate | at most 200 | 88.061 | uVrms | tt | 88.061 | 88.061 | met (stretch) |
| dynamic range from the model with pixel conversion gains of 160 and 10 uV/e- | at least 100 | 108.2 | dB | tt | 108.2 | 108.2 | met (stretch) |
| column-side plate of Cser at least 0.3 V below vdd through an HCG read of five times full scale after a dark LCG line | at least 0.3 | 1.1601 | V | ff_cold | 1.1601 | 1.2406 | met |
| column-side plate of Cser no more than 0.3 V below vss through the overload runs, after a dark or a bright LCG line | at least -0.3 | -0.0027078 | V | ss_hot | -0.0027078 | -0.0023114 | met |
| full-scale LCG read after the HCG overload, against the same read after a dark HCG line | at most 1 | 4.8158e-06 | % | ss_cold | 2.0936e-06 | 4.8158e-06 | met |
| HCG gain over LCG gain in every one of 30 fixed-seed mismatch samples, MIM units and devices | at least 9.7, at most 10.3 | 9.9515 | V/V | tt sample 1 | 9.9515 | 10.037 | met |
| smallest Vds - Vdsat of the OTA devices M1 to M9 with out at vclamp, vclamp + 0.84 V and vclamp + 0.90 V | at least 0.1 | 0.142 | V | ff_cold | 0.142 | 0.15537 | met |
| the array's supply current in standby with the reference source on and every row deselected: the bias block, its reference input and 160 columns | at most 1 | 0.0021969 | uA | ss_hot | 0.0013186 | 0.0021969 | met |
| current into the reference input in standby while the chip's source keeps pushing, a thousandth of the 1 uA it carries when active, so leakage only | at most 1 | 0.00027641 | nA | ss_hot | 6.2742e-06 | 0.00027641 | met |
| from en rising until every bias line, the sink and the tail are within 1% of steady state, after the longest stated standby of 2 s | at most 20 | 5.2911 | us | ss_hot | 3.8933 | 5.2911 | met |
| drift of out across the HCG conversion window of the first dark read at the stated wake time of 20 us, less the same read in steady state | at least -0.1, at most 0.1 | 0.058904 | mV | ff_cold | -0.011462 | 0.058904 | met |
| HCG gain of the first read after the wake against the steady-state read, within the typical function limit | at least -2, at most 2 | 2.9918e-05 | % | ss_cold | -1.2577e-05 | 2.9918e-05 | met |
| every node of the columns within the rails in standby, with the row selected and deselected, or at most 0.3 V beyond one | at least -0.3 | -0.005517 | V | ss_hot | -0.005517 | -0.0034523 | met |
