| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA alone in unity-gain feedback at the lightest load of the readout sequence, phase margin | at least 60 | 78.606 | deg | ff_cold | 78.606 | 81.142 | met |
