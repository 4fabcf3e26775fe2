| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest Vds - Vdsat of the OTA devices M1 to M9 with out at vclamp, vclamp + 0.84 V and vclamp + 0.90 V | at least 0.1 | 0.13506 | V | ss_cold | 0.13506 | 0.14987 | met on the schematic |
