| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA alone in unity-gain feedback at the lightest load of the readout sequence, phase margin | at least 60 | 79.891 | deg | ff_cold | 79.891 | 82.281 | met |
