| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the array's supply current in standby with the reference source on and every row deselected: the bias block, its reference input and 160 columns | at most 1 | 0.0021969 | uA | ss_hot | 0.0013186 | 0.0021969 | met |
| current into the reference input in standby while the chip's source keeps pushing, a thousandth of the 1 uA it carries when active, so leakage only | at most 1 | 0.00027641 | nA | ss_hot | 6.2742e-06 | 0.00027641 | met |
| from en rising until every bias line, the sink and the tail are within 1% of steady state, after the longest stated standby of 2 s | at most 20 | 5.2911 | us | ss_hot | 3.8933 | 5.2911 | met |
| drift of out across the HCG conversion window of the first dark read at the stated wake time of 20 us, less the same read in steady state | at least -0.1, at most 0.1 | 0.058904 | mV | ff_cold | -0.011462 | 0.058904 | met |
| HCG gain of the first read after the wake against the steady-state read, within the typical function limit | at least -2, at most 2 | 2.9918e-05 | % | ss_cold | -1.0077e-05 | 2.9918e-05 | met |
| every node of the columns within the rails in standby, with the row selected and deselected, or at most 0.3 V beyond one | at least -0.3 | -0.005517 | V | ss_hot | -0.005517 | -0.0034523 | met |
