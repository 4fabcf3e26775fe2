| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| column-side plate of Cser at least 0.3 V below vdd through an HCG read of five times full scale after a dark LCG line | at least 0.3 | 1.1424 | V | ff_cold | 1.1424 | 1.2165 | met on the schematic |
| column-side plate of Cser no more than 0.3 V below vss through the overload runs, after a dark or a bright LCG line | at least -0.3 | -0.0016355 | V | ff_cold | -0.0016355 | -0.0012938 | met on the schematic |
| full-scale LCG read after the HCG overload, against the same read after a dark HCG line | at most 1 | 0.00037448 | % | ss_hot | 2.4308e-05 | 0.00037448 | met on the schematic |
