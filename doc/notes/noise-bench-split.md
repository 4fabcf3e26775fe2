# Noise testbench split: read noise and row noise

One run of the noise testbench took 9 to 11 minutes a corner, so signoff/bias.toml, which runs it at four corners two at a time, alone took over 20 minutes of CI. The testbench now comes in two decks:

| bench | deck | lanes | noise runs | figures | run by |
| --- | --- | --- | --- | --- | --- |
| noise | benches/noise.sp | reset, amplify, amplify driven at vclamp | pixel, reset, amplify | hcg_noise_uv and its parts, pixel_noise_uv, the KCL ratios, vclamp's transfers | signoff/column.toml and signoff/bias.toml |
| row_noise | benches/row_noise.sp | the same three | vclamp, then reset and amplify with all lines live, all held, vbs held, vclamp held | row_noise_uv, row_vbs_uv, row_rest_uv, row_vclamp_uv, clamp_noise_uv, clamp_transfer | signoff/column.toml, `make corners` |

No row of the specification reads a row noise figure, so sign-off does not run row_noise. `make corners` records it in runs/corners/row_noise.txt.

## Where the time went

The old deck held nine lanes, each with its own extracted bias block and strip, in one matrix, and ran ten noise sweeps on it. We timed pieces of it on one amplify lane at tt with ngspice alone. Reading the deck took 1.3 s, the first operating point with the circuit's setup 5.5 s, every later operating point about 2 s (each one needs dynamic gmin stepping), and a noise sweep of 161 points about 1 s on top of its own operating point. Every `ac` and `noise` command solves its own operating point, and every `reset` sets the circuit up again. So the time is nearly all operating points and setups, and it grows with the number of lanes. The sweep itself is cheap, and the frequency grid stays at 20 points a decade from 10 Hz to 1 GHz.

The noise testbench therefore keeps only the three lanes that the read noise needs. The row noise testbench uses the same three lanes, and holds its lines by altering 12 capacitors at the column between runs (1 aF when live, 1 F when held) instead of carrying six more lanes. Each configuration writes the capacitance that its runs really had into row_noise.meta. The measurement refuses a run where a held line was not at least 0.1 F or a live one not at most 1 fF, in either lane, as it refuses a charge sum that used other ratios than those measured.

## Old and new figures

Both testbenches were run with `signoff sim signoff/column.toml BENCH --corner CORNER --samples 0 -j 1` on the extracted strip and bias block. The old deck ran from a clean copy of the parent commit, both corners side by side (`--corner tt,ss_hot -j 2`). All figures agree to the five digits that signoff prints.

| figure | old, tt | new, tt | old, ss_hot | new, ss_hot |
| --- | --- | --- | --- | --- |
| hcg_noise_uv | 88.31 | 88.31 | 90.192 | 90.192 |
| reset_sample_uv | 72.152 | 72.152 | 73.294 | 73.294 |
| amplify_uv | 48.615 | 48.615 | 50.239 | 50.239 |
| adc_ktc_uv | 15.146 | 15.146 | 15.449 | 15.449 |
| pixel_noise_uv | 71.308 | 71.308 | 74.728 | 74.728 |
| row_noise_uv | 14.383 | 14.383 | 14.238 | 14.238 |
| row_vbs_uv | 7.0168 | 7.0168 | 6.9854 | 6.9854 |
| row_rest_uv | 12.555 | 12.555 | 12.406 | 12.406 |
| row_vclamp_uv | 12.314 | 12.314 | 12.146 | 12.146 |
| clamp_noise_uv | 54.566 | 54.566 | 59.795 | 59.795 |
| clamp_transfer | 0.22568 | 0.22568 | 0.20313 | 0.20313 |
| clamp_reset_gain | 1.1296 | 1.1296 | 1.1185 | 1.1185 |
| clamp_amplify_gain | 1.2955 | 1.2955 | 1.2843 | 1.2843 |
| cs_over_cf | 5.987 | 5.987 | 5.9884 | 5.9884 |
| rest_over_cf | 0.76886 | 0.76886 | 0.70265 | 0.70265 |

At ss_cold and ff_cold the row noise testbench also gives the figures of the old deck's record in runs/corners/noise.txt to every printed digit (row_noise_uv 13.091 and 14.906), and its four corners are recorded in runs/corners/row_noise.txt.

row_noise also prints read_noise_uv, the read noise of its own live lanes (88.31 at tt, 90.192 at ss_hot), which ties it to the noise testbench's hcg_noise_uv.

## Run times

The machine was shared with other simulations during every run, so the times are indicative. A run's time is from the deck's start to the end of its measurement, and the whole command adds about 15 s of extraction.

| run | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| old noise deck, signoff/column.toml, two corners at a time | 676 s | 525 s | | |
| noise, signoff/column.toml, whole command | 136 s | 103 s | | |
| row_noise, signoff/column.toml, whole command | 228 s | 141 s | | |
| noise, signoff/bias.toml, four corners two at a time | 81 s | 73 s | 79 s | 64 s |
| row_noise, signoff/column.toml, four corners two at a time | 150 s | 122 s | 143 s | 102 s |

The four corners of signoff/bias.toml took 162 s in all with `signoff sim signoff/bias.toml noise --samples 0 -j 2`, against about 26 minutes before. There hcg_noise_uv is 88.40 uVrms at tt and 90.28 at ss_hot, the worst.
