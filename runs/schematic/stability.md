| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA loop phase margin in the HCG amplify configuration with its loads | at least 60 | 100.49 | deg | ff_cold | 100.49 | 102.47 | met on the schematic |
| OTA loop phase margin in unity-gain reset, at the lightest load of the readout sequence | at least 60 | 75.648 | deg | ff_cold | 75.648 | 79.865 | met on the schematic |
