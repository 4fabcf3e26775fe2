# Recorded runs

These are the records of the longer sweeps, written by make and committed as they came out, failures included. The column is drawn as one strip (col_sink, sc_net and ota stacked at 8.0 um) and extracted flat with its wiring, and the array's bias block is extracted from its own layout. Each lane puts the column under test at the far end of the bias lines and in the middle of the rails of a 160-column array. The records differ in the circuit they were made on, as the table says. The newest circuit has the bias block with its standby switches (en) and the lanes' strip between the array's end caps (gr_column_held) with Cser's trim set for it.

| folder | made by | circuit | content |
|---|---|---|---|
| corners/ | `signoff sim signoff/column.toml BENCH --samples 0` on 2026-12-23 | newest | column.txt, noise.txt, row_noise.txt and bias_dc.txt at the four corners, with the row tables (BENCH.md) |
| corners/ | `make corners` on 2026-12-22 | strip alone, bias before standby, Cser trim of 5.48 um | hcg_linearity, lcg_linearity and offset (with its 30 mismatch samples at tt); settle_iref.txt, hcg_settle at ss_hot with the reference current at 0.8, 1.0 and 1.2 uA |
| array/ | `make array` on 2026-12-23; standby.txt again by `signoff sim signoff/column.toml standby --samples 0` after its leakage operating point took abstol 1e-13 | newest | the streak, wake and standby benches at the four corners |
| array/ | `signoff sim signoff/column.toml standby --corner tt --samples 0` on 2026-12-23, by hand, in a copy with tests/faults/vbs_hold_beyond_filter.patch applied and rebuilt by `make netlist cells` | newest, with that planted fault | standby_fault.txt: the standby bench at tt with the hold pair on the filter's far side |
| crossings/ | `make crossings` on 2026-12-23, commit 05dd25d | strip alone, bias before standby, Cser trim of 5.48 um | each block's shortest bench and the column, settle, stability and headroom benches at the eight crossings of the ranges (BENCH.txt), and table.md with every figure by crossing; crossings.toml is the configuration |
| mc/ | `make mc` on 2026-12-22 | strip alone, bias before standby | the offset bench over 300 fixed-seed mismatch samples at tt, and each sample's hcg_offset_mv in offset_samples.csv |
| model/ | `make model` on 2026-12-22 | strip alone, bias before standby | the model's figures at every corner (model.txt) and its row table (model.md), its HCG and LCG transfer curves at tt, and comparison.md, which sets each model figure beside the transistors' record in corners/; fault.md is from the first core and was not rerun |
| curves/ | `make curves` on 2026-12-22 | strip alone, bias before standby | decimated waveforms and levels for the datasheet's plots: the HCG step at ss_hot, the loop gain of both configurations at tt, the linearity levels (LCG at 3.0 V and 0 C) and the column sequence at tt with its phase steps |
| signoff/ | `.ci/run` on a clean clone | newest | each configuration's spec table (NAME.table.md) and values (NAME.values.csv) of a whole `signoff run`, and its notes and verdict (NAME.verdict.txt) |
| layout/ | `make layout`, `make pex`, `make array-layout` | newest | the sizes that the Magic scripts print (sizes.txt), the array's pins (gr_array_pins.txt), the coupling from the neighbouring strips into the middle strip of the tile with inn's and out's load alone, between the caps and in the tile (tile_coupling.txt), and DRC, LVS and LEF of the whole array (gr_array.txt, from gr_array.toml) |

The records marked with an older circuit were not rerun after the end caps, the new trim and standby. On the newest circuit the sign-off run judges every row of the specification at its corners, so those records are kept for their curves and sweeps, not for the row figures. The schematic runs (`make schematic`) were not rerun for the strip.

Each CSV in curves/ and mc/ begins with a comment line that names the make target, the command and the run folder that wrote it. The curves are interpolated onto an even grid (in log frequency for the loop gain) of a few hundred points, so their sharpest edges are rounded to the grid. Figures are taken from the benches' own output, never from these curves. doc/datasheet.md is generated from these records by `make datasheet`.
