| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| column-side plate of Cser at least 0.3 V below vdd through an HCG read of five times full scale after a dark LCG line | at least 0.3 | 1.1419 | V | ff_cold | 1.1419 | 1.2161 | met on the schematic |
| column-side plate of Cser no more than 0.3 V below vss through the overload runs, after a dark or a bright LCG line | at least -0.3 | -0.0018877 | V | ss_hot | -0.0018877 | -0.0015341 | met on the schematic |
| full-scale LCG read after the HCG overload, against the same read after a dark HCG line | at most 1 | 0.00044572 | % | ss_hot | 5.1084e-05 | 0.00044572 | met on the schematic |
