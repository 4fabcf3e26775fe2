# Recorded runs

These are the records of the longer sweeps, written by make and committed as they came out, failures included. Unless a folder says otherwise, ota and sc_net are simulated from their extracted layout, and col_sink and bias are schematics with estimated wire loads.

| folder | made by | content |
|---|---|---|
| corners/ | `make corners` | for each bench, the output of `signoff sim` (BENCH.txt) at every corner of the specification, with every figure per corner, and its row table (BENCH.md) |
| crossings/ | `make corners` | each block's shortest bench (col_sink_dc, bias_dc, ota_loop, sc_net_lcg) and the column, settle, stability and headroom benches at eight crossings of the ranges, defined in crossings/crossings.toml on top of the column's configuration |
| schematic/ | `make schematic` | every bench at every corner with ota and sc_net as their schematics, for the comparison in doc/notes/schematic-against-extracted.md |
| mc/ | `make mc` | the offset bench over 300 fixed-seed mismatch samples at tt, and each sample's hcg_offset_mv in offset_samples.csv |
| model/ | `make model` | the model's figures at every corner (model.txt) and its row table (model.md), its HCG and LCG transfer curves at tt (model_hcg.csv, model_lcg.csv), and comparison.md, which sets each model figure beside the transistors' record in corners/; fault.md (`make model-fault`), the model at tt with and without the planted Cs-on-CF fault |
| curves/ | `make curves`, `make corners` | decimated waveforms and levels for the datasheet's plots: the HCG step at ss_hot, the loop gain of both configurations at tt, the linearity levels (LCG at 3.0 V and 0 C) and the column sequence at tt with its phase steps |
| signoff/ | `make signoff` | each configuration's spec table (NAME.table.md) and values (NAME.values.csv) of a whole `signoff run`, and its notes and verdict (NAME.verdict.txt) |
| layout/ | `make layout` | the sizes of ota, sc_net and the core that the Magic script prints |

The runs of 2026-12-22 give the same corner figures as the sign-off run in the README. Over 300 samples the HCG offset sigma is 1.61 mV on the extracted core, against 1.55 mV over the 30 samples of the hcg_offset row. Both are under the 3 mV of the specification and the 2.4 mV that we hold it to.

At the crossings every figure stays inside its row's limit: pm_reset is 75.1 deg or more, hcg_settle 1.19 us or less (sf at 3.0 V and 70 C), the gain ratio 9.986 to 10.006, ota_headroom 0.136 V or more, and the sc_net_lcg gain 0.5976 to 0.5989. The bias tree and the sink keep their levels and currents within a few percent, and the sink's current changes by at most 0.58% over the column range.

In the model run, whose parameters come from block benches on the extracted ota and sc_net at each corner, the model's HCG gain lies 0.105 % to 0.137 % above the transistors' (worst at ff_cold, against 0.5 %), and the dynamic range at tt is 107.4 dB. The model's HCG and LCG spans stop where the OTA bench and the junction bench stop characterising out (2.20 V and 2.30 V), so they read below the transistors' swept spans.

Each CSV in curves/ and mc/ begins with a comment line that names the make target, the command and the run folder that wrote it. The curves are interpolated onto an even grid (in log frequency for the loop gain) of a few hundred points, so their sharpest edges are rounded to the grid. Figures are taken from the benches' own output, never from these curves. doc/datasheet.md is generated from these records by `make datasheet`.
