| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA loop phase margin in the HCG amplify configuration with its loads | at least 60 | 100.31 | deg | ff_cold | 100.31 | 102.1 | met on the schematic |
| OTA loop phase margin in unity-gain reset, at the lightest load of the readout sequence | at least 60 | 74.495 | deg | ff_cold | 74.495 | 77.852 | met on the schematic |
