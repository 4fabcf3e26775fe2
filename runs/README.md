# Recorded runs

These are the records of the longer sweeps, written by make and committed as they came out, failures included. Every record here was made on 2026-12-22 with the column drawn as one strip: col_sink, sc_net and ota stacked at 8.0 um and extracted flat with their wiring, and the array's bias block extracted from its own layout. Each lane puts the column under test at the far end of the bias lines and in the middle of the rails of a 160-column array.

| folder | made by | content |
|---|---|---|
| corners/ | `make corners`, and the runs below | the output of `signoff sim` (BENCH.txt) at the four corners of the specification and its row table (BENCH.md), for column, noise, bias_dc, hcg_linearity, lcg_linearity and offset (with its 30 mismatch samples at tt), all but offset with `--samples 0`; settle_iref.txt, hcg_settle at ss_hot with the reference current at 0.8, 1.0 and 1.2 uA |
| array/ | `make array` | the streak and wake benches at the four corners |
| mc/ | `make mc` | the offset bench over 300 fixed-seed mismatch samples at tt, and each sample's hcg_offset_mv in offset_samples.csv |
| model/ | `make model` | the model's figures at every corner (model.txt) and its row table (model.md), its HCG and LCG transfer curves at tt (model_hcg.csv, model_lcg.csv), and comparison.md, which sets each model figure beside the transistors' record in corners/; fault.md is from the first core and was not rerun |
| curves/ | `make curves` | decimated waveforms and levels for the datasheet's plots: the HCG step at ss_hot, the loop gain of both configurations at tt, the linearity levels (LCG at 3.0 V and 0 C) and the column sequence at tt with its phase steps |
| signoff/ | `signoff run` of each configuration | each configuration's spec table (NAME.table.md) and values (NAME.values.csv) of a whole `signoff run`, and its notes and verdict (NAME.verdict.txt) |
| layout/ | `make layout`, `make pex` | the sizes that the Magic scripts print (sizes.txt), and the coupling from the neighbouring strips into the middle strip of the tile (tile_coupling.txt) |
| crossings/ | `make corners` | crossings.toml, the crossings of the ranges on top of the column's configuration |

The crossings of the ranges and the schematic runs (`make corners`, `make schematic`) were not rerun for the strip, so their records of the first core were removed rather than kept beside figures of another circuit. The other benches of `make corners` (settle, stability, overload, headroom) were run only inside the sign-off run, whose tables are in signoff/.

The streak bench gave no figure at ss_cold, because its DC operating point failed and ngspice fell back to a transient one, which the measurement refuses. It stands in signoff/pending.

Each CSV in curves/ and mc/ begins with a comment line that names the make target, the command and the run folder that wrote it. The curves are interpolated onto an even grid (in log frequency for the loop gain) of a few hundred points, so their sharpest edges are rounded to the grid. Figures are taken from the benches' own output, never from these curves. doc/datasheet.md is generated from these records by `make datasheet`.
