| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole column with the pixel model, full HCG and LCG sequence: worst gain error of the two modes against 6.0 and 0.6 | at most 2 | 0.29238 | % | tt | 0.29238 | 0.29238 | met |
| whole column with the pixel model, full HCG and LCG sequence: worst gain error of the two modes against 6.0 and 0.6 | at most 5 | 0.47563 | % | ff_cold | 0.26481 | 0.47563 | met |
| HCG gain over LCG gain, 10 within 3% | at least 9.7, at most 10.3 | 10.015 | V/V | ff_cold | 9.987 | 10.015 | met |
| HCG input-referred noise, an estimate from .noise plus sampled kT/C | at most 250 | 90.192 | uVrms | ss_hot | 79.538 | 90.192 | met |
| LCG input span swept at the column input | at least 1.3 | 1.5426 | V | ss_hot temp=0 vdd=3.0 | 1.5426 | 1.6548 | met |
| LCG integral nonlinearity over the 1.3 V input, from the best straight line | at most 0.5 | 0.00057391 | % FS | ff_cold temp=0 vdd=3.0 | 0.00042208 | 0.00057391 | met |
| HCG input span swept at the column input | at least 0.14 | 0.23133 | V | ss_hot | 0.23133 | 0.26178 | met |
| HCG integral nonlinearity over the 0.14 V input, from the best straight line | at most 0.5 | 0.0052505 | % FS | ff_cold | 0.0035476 | 0.0052505 | met |
| HCG output step of the settling run, full scale into the 0.5 pF sampling capacitor | at least 0.84 | 0.85055 | V | ss_cold | 0.85055 | 0.85217 | met |
| HCG output settling to 0.1% after the full-scale step | at most 1.5 | 1.3309 | us | ss_hot | 0.89209 | 1.3309 | met |
| HCG output offset after double sampling, untrimmed, sigma over fixed-seed mismatch samples | at most 3 | 1.3083 | mV | tt, sigma of 30 samples | 1.3083 | 1.3083 | met |
| column power over the readout sequence, current sink and bias tree included | at most 40 | 31.558 | uW | tt | 31.558 | 31.558 | met |
| OTA loop phase margin in the HCG amplify configuration with its loads | at least 60 | 100.84 | deg | ff_cold | 100.84 | 102.26 | met |
| OTA loop phase margin in unity-gain reset, at the lightest load of the readout sequence | at least 60 | 78.953 | deg | ff_cold | 78.953 | 80.768 | met |
| HCG gain of the model, from block simulations at the same corner, against the transistors | at most 0.5 | 0.18376 | % | ff_cold | 0.14368 | 0.18376 | met |
| HCG input-referred noise at typical, an estimate | at most 200 | 88.31 | uVrms | tt | 88.31 | 88.31 | met (stretch) |
| dynamic range from the model with pixel conversion gains of 160 and 10 uV/e- | at least 100 | 108.16 | dB | tt | 108.16 | 108.16 | met (stretch) |
| column-side plate of Cser at least 0.3 V below vdd through an HCG read of five times full scale after a dark LCG line | at least 0.3 | 1.1601 | V | ff_cold | 1.1601 | 1.2405 | met |
| column-side plate of Cser no more than 0.3 V below vss through the overload runs, after a dark or a bright LCG line | at least -0.3 | -0.0027172 | V | ss_hot | -0.0027172 | -0.002484 | met |
| full-scale LCG read after the HCG overload, against the same read after a dark HCG line | at most 1 | 3.8362e-06 | % | ss_cold | 2.3071e-06 | 3.8362e-06 | met |
| HCG gain over LCG gain in every one of 30 fixed-seed mismatch samples, MIM units and devices | at least 9.7, at most 10.3 | 10.033 | V/V | tt sample 13 | 9.9787 | 10.033 | met |
| smallest Vds - Vdsat of the OTA devices M1 to M9 with out at vclamp, vclamp + 0.84 V and vclamp + 0.90 V | at least 0.1 | 0.142 | V | ff_cold | 0.142 | 0.15537 | met |
