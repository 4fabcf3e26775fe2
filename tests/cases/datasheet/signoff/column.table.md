| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole column with the pixel model, full HCG and LCG sequence: worst gain error of the two modes against 6.0 and 0.6 | at most 2 | 0.32647 | % | tt | 0.32647 | 0.32647 | met |
| whole column with the pixel model, full HCG and LCG sequence: worst gain error of the two modes against 6.0 and 0.6 | at most 5 | 0.38445 | % | ff_cold | 0.29783 | 0.38445 | met |
| HCG gain over LCG gain, 10 within 3% | at least 9.7, at most 10.3 | 9.9892 | V/V | ss_hot | 9.9892 | 10.002 | met |
| HCG input-referred noise, an estimate from .noise plus sampled kT/C | at most 250 | 98.932 | uVrms | ss_hot | 87.445 | 98.932 | met |
| LCG input span swept at the column input | at least 1.3 | 1.7918 | V | ss_hot temp=0 vdd=3.0 | 1.7918 | 1.9229 | met |
| LCG integral nonlinearity over the 1.3 V input, from the best straight line | at most 0.5 | 0.00054665 | % FS | ff_cold temp=0 vdd=3.0 | 0.00047025 | 0.00054665 | met |
| HCG input span swept at the column input | at least 0.14 | 0.23156 | V | ss_hot | 0.23156 | 0.26204 | met |
| HCG integral nonlinearity over the 0.14 V input, from the best straight line | at most 0.5 | 0.0048243 | % FS | ff_cold | 0.0032847 | 0.0048243 | met |
| HCG output step of the settling run, full scale into the 0.5 pF sampling capacitor | at least 0.84 | 0.85004 | V | ss_cold | 0.85004 | 0.85094 | met |
| HCG output settling to 0.1% after the full-scale step | at most 1.5 | 1.2995 | us | ss_hot | 0.88667 | 1.2995 | met |
| HCG output offset after double sampling, untrimmed, sigma over fixed-seed mismatch samples | at most 3 | 1.5477 | mV | tt, sigma of 30 samples | 1.5477 | 1.5477 | met |
| column power over the readout sequence, current sink and bias tree included | at most 40 | 31.968 | uW | tt | 31.968 | 31.968 | met |
| OTA loop phase margin in the HCG amplify configuration with its loads | at least 60 | 100.31 | deg | ff_cold | 100.31 | 102.1 | met |
| OTA loop phase margin in unity-gain reset, at the lightest load of the readout sequence | at least 60 | 74.495 | deg | ff_cold | 74.495 | 77.852 | met |
| HCG gain of the model, from block simulations at the same corner, against the transistors | at most 0.5 |  | % |  |  |  | not measured |
| HCG input-referred noise at typical, an estimate | at most 200 | 97.514 | uVrms | tt | 97.514 | 97.514 | met (stretch) |
| dynamic range from the model with pixel conversion gains of 160 and 10 uV/e- | at least 100 |  | dB |  |  |  | not measured (stretch) |
| column-side plate of Cser at least 0.3 V below vdd through an HCG read of five times full scale after a dark LCG line | at least 0.3 | 1.1424 | V | ff_cold | 1.1424 | 1.2165 | met |
| column-side plate of Cser no more than 0.3 V below vss through the overload runs, after a dark or a bright LCG line | at least -0.3 | -0.0016355 | V | ff_cold | -0.0016355 | -0.0012938 | met |
| full-scale LCG read after the HCG overload, against the same read after a dark HCG line | at most 1 | 0.00037448 | % | ss_hot | 2.4308e-05 | 0.00037448 | met |
| HCG gain over LCG gain in every one of 30 fixed-seed mismatch samples, MIM units and devices | at least 9.7, at most 10.3 | 9.9467 | V/V | tt sample 3 | 9.9467 | 10.01 | met |
| smallest Vds - Vdsat of the OTA devices M1 to M9 with out at vclamp, vclamp + 0.84 V and vclamp + 0.90 V | at least 0.1 | 0.13506 | V | ss_cold | 0.13506 | 0.14987 | met |
| the array's supply current in standby with the reference source on and every row deselected: the bias block, its reference input and 160 columns | at most 1 | 0.052 | uA | ss_hot | 0.0009 | 0.052 | met |
| current into the reference input in standby while the chip's source keeps pushing, a thousandth of the 1 uA it carries when active, so leakage only | at most 1 | 0.0021 | nA | ss_hot | 3e-05 | 0.0021 | met |
| from en rising until every bias line, the sink and the tail are within 1% of steady state, after the longest stated standby of 2 s | at most 20 | 7.4 | us | ss_cold | 4.1 | 7.4 | met |
| drift of out across the HCG conversion window of the first dark read at the stated wake time of 20 us, less the same read in steady state | at least -0.1, at most 0.1 | 0.021 | mV | ss_hot | -0.012 | 0.021 | met |
| HCG gain of the first read after the wake against the steady-state read, within the typical function limit | at least -2, at most 2 | -0.0004 | % | ss_hot | -0.0004 | 0.0002 | met |
| every node of the columns within the rails in standby, with the row selected and deselected, or at most 0.3 V beyond one | at least -0.3 | -0.0061 | V | ss_hot | -0.0061 | -0.0031 | met |
