# Schematic against the extracted core

Superseded. This comparison is of the first core (ota and sc_net drawn, col_sink and bias as schematics). It was not rerun for the strip, whose every cell is drawn and extracted.

Every binding row was run twice at every corner of its row on 2026-12-22, at the same commit. The extracted figures come from `signoff run signoff/column.toml` (recorded again by `make corners` in runs/corners/), with ota and sc_net from their drawn layout, extracted by Magic with capacitance and coupling. The schematic figures come from `make schematic` (runs/schematic/), which passes `--schematic` to `signoff sim`, so that ota and sc_net are their xschem netlists with no wire loads at all. col_sink and bias are schematics with estimated wire loads in both. Each figure is the worst over the corners.

| row | limit | schematic | extracted | worst corner, extracted |
|---|---|---|---|---|
| function_typ | at most 2 % | 0.65 % | 0.33 % | tt |
| function | at most 5 % | 0.65 % | 0.38 % | ff_cold |
| gain_ratio | 9.7 to 10.3 | 9.921 | 9.989 | ss_hot |
| hcg_noise (estimate) | at most 250 uVrms | 100.6 uVrms | 98.9 uVrms | ss_hot |
| lcg_range | at least 1.3 V | 1.79 V | 1.79 V | ss, 3.0 V, 0 C |
| lcg_inl | at most 0.5 % FS | 0.0006 % | 0.0005 % | ff, 3.0 V, 0 C |
| hcg_range | at least 0.14 V | 0.232 V | 0.232 V | ss_hot |
| hcg_inl | at most 0.5 % FS | 0.0051 % | 0.0048 % | ff_cold |
| hcg_step | at least 0.84 V | 0.851 V | 0.850 V | ss_cold |
| hcg_settle | at most 1.5 us | 1.207 us | 1.300 us | ss_hot |
| hcg_offset, 30 samples | at most 3 mV | 1.88 mV | 1.55 mV | tt |
| power | at most 40 uW | 31.96 uW | 31.97 uW | tt |
| pm_amplify | at least 60 deg | 100.5 deg | 100.3 deg | ff_cold |
| pm_reset | at least 60 deg | 75.6 deg | 74.5 deg | ff_cold |

What moved:

- **Gain ratio and gain error.** The Cser trim was set on the extracted network, where out carries 23 fF of wiring to vss that the bare schematic lacks, so the schematic's LCG gain is 0.8% higher and its ratio lower. The plate fringe of the units (0.9 fF each toward the bottom plate's net) scales Cs, CF and Cser alike and leaves the ratios. inn sees 0.00 fF from out and 0.02 fF from cser_b.
- **Settling.** The network's wiring slows the column, mostly through its coupling to ota and to the floating Cser plate, which swing against it in the HCG read, and through the wiring of inn and col to vss. doc/notes/sc_net-bus-coupling.md gives the split and the bus change that cut it from 0.13 us to 0.09 us.
- **pm_reset.** The extracted capacitance on the OTA's inner nodes lowers the mirror and cascode poles, which costs about 1 deg.
- **Noise.** The noise bench's charge sum uses the extracted wiring of inn (56 fF) in both runs, so the small difference is the OTA's and the switches' own, at the slightly different operating points.
- **Offset.** The mismatch draws follow the device instances, and the extracted netlists hold the same devices in another order and with the input pair split into fingers, so the two sets of 30 samples are different draws. Over the 300 samples of `make mc` on the extracted core the sigma is 1.61 mV.
- Range, INL, step and power are set by the OTA's swing, the switches and the currents, which extraction leaves alone.
