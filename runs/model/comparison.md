Written by python3 -m model.comparison from runs/model/model.txt and the records in runs/corners.

# Model against transistors

Each figure of the model at a corner stands beside the same figure of the transistors' recorded run at that corner, with the model's value over the transistors' less one. Noise figures on both sides are estimates. The transistors' LCG linearity is recorded at 3.0 V and 0 C at every corner, and their offset is the spread of the mismatch run at tt, while the model gives the systematic injection offset.

## tt (3.3 V, 27 C)

| figure | model | transistors | model / transistors - 1 | record |
|---|---|---|---|---|
| hcg_gain | 5.9875 | 5.9804 | +0.12 % | column.hcg_gain |
| lcg_gain | 0.59832 | 0.59832 | +0.00 % | column.lcg_gain |
| gain_ratio | 10.007 | 9.9953 | +0.12 % | column.gain_ratio |
| hcg_offset_mv | 1.7636 | -1.429 to 6.535, sigma 1.55 |  | offset.hcg_offset_mv (mismatch) |
| lcg_offset_mv | -0.57402 | none recorded |  |  |
| hcg_inl_pct | 0.0034572 | 0.0041421 | -16.54 % | hcg_linearity.inl_pct |
| hcg_range_v | 0.14986 | 0.26171 | -42.74 % | hcg_linearity.range_v |
| lcg_inl_pct | 0.00046263 | 0.0004986 | -7.21 % | lcg_linearity.inl_pct (temp=0 vdd=3.0) |
| lcg_range_v | 1.6707 | 1.8569 | -10.03 % | lcg_linearity.range_v (temp=0 vdd=3.0) |
| hcg_noise_uv | 95.913 | 97.514 | -1.64 % | noise.hcg_noise_uv |
| reset_sample_uv | 53.158 | 77.635 | -31.53 % | noise.reset_sample_uv |
| amplify_uv | 43.958 | 57.007 | -22.89 % | noise.amplify_uv |
| flicker_uv | 15.893 | none recorded |  |  |
| adc_ktc_uv | 15.127 | 15.229 | -0.67 % | noise.adc_ktc_uv |
| column_uv | 62.927 | none recorded |  |  |
| lcg_full_scale_ke | 140.39 | none recorded |  |  |
| hcg_floor_e | 0.59946 | none recorded |  |  |
| dr_db | 107.39 | none recorded |  |  |

## ss_hot (3 V, 70 C)

| figure | model | transistors | model / transistors - 1 | record |
|---|---|---|---|---|
| hcg_gain | 5.9882 | 5.9818 | +0.11 % | column.hcg_gain |
| lcg_gain | 0.59884 | 0.59884 | +0.00 % | column.lcg_gain |
| gain_ratio | 9.9998 | 9.9892 | +0.11 % | column.gain_ratio |
| hcg_offset_mv | 0.63912 | mismatch run at tt only |  | offset |
| lcg_offset_mv | -0.25301 | none recorded |  |  |
| hcg_inl_pct | 0.003237 | 0.003838 | -15.66 % | hcg_linearity.inl_pct |
| hcg_range_v | 0.15003 | 0.23156 | -35.21 % | hcg_linearity.range_v |
| lcg_inl_pct | 0.00065442 | 0.00047025 | +39.16 % | lcg_linearity.inl_pct (temp=0 vdd=3.0) |
| lcg_range_v | 1.6687 | 1.7918 | -6.87 % | lcg_linearity.range_v (temp=0 vdd=3.0) |
| hcg_noise_uv | 95.197 | 98.932 | -3.78 % | noise.hcg_noise_uv |
| reset_sample_uv | 54.641 | 78.548 | -30.44 % | noise.reset_sample_uv |
| amplify_uv | 45.267 | 57.903 | -21.82 % | noise.amplify_uv |
| flicker_uv | 17.324 | none recorded |  |  |
| adc_ktc_uv | 15.432 | 16.279 | -5.20 % | noise.adc_ktc_uv |
| column_uv | 59.072 | none recorded |  |  |
| lcg_full_scale_ke | 140.27 | none recorded |  |  |
| hcg_floor_e | 0.59498 | none recorded |  |  |
| dr_db | 107.45 | none recorded |  |  |

## ss_cold (3 V, 0 C)

| figure | model | transistors | model / transistors - 1 | record |
|---|---|---|---|---|
| hcg_gain | 5.9884 | 5.9821 | +0.11 % | column.hcg_gain |
| lcg_gain | 0.59884 | 0.59884 | +0.00 % | column.lcg_gain |
| gain_ratio | 10 | 9.9895 | +0.11 % | column.gain_ratio |
| hcg_offset_mv | 0.81147 | mismatch run at tt only |  | offset |
| lcg_offset_mv | -0.316 | none recorded |  |  |
| hcg_inl_pct | 0.0029001 | 0.0032847 | -11.71 % | hcg_linearity.inl_pct |
| hcg_range_v | 0.15 | 0.23186 | -35.31 % | hcg_linearity.range_v |
| lcg_inl_pct | 0.00059381 | 0.00047025 | +26.28 % | lcg_linearity.inl_pct (temp=0 vdd=3.0) |
| lcg_range_v | 1.6688 | 1.7918 | -6.86 % | lcg_linearity.range_v (temp=0 vdd=3.0) |
| hcg_noise_uv | 88.526 | 87.445 | +1.24 % | noise.hcg_noise_uv |
| reset_sample_uv | 48.254 | 69.465 | -30.53 % | noise.reset_sample_uv |
| amplify_uv | 39.976 | 51.092 | -21.76 % | noise.amplify_uv |
| flicker_uv | 15.414 | none recorded |  |  |
| adc_ktc_uv | 13.769 | 14.522 | -5.19 % | noise.adc_ktc_uv |
| column_uv | 59.018 | none recorded |  |  |
| lcg_full_scale_ke | 140.27 | none recorded |  |  |
| hcg_floor_e | 0.55329 | none recorded |  |  |
| dr_db | 108.08 | none recorded |  |  |

## ff_cold (3.6 V, 0 C)

| figure | model | transistors | model / transistors - 1 | record |
|---|---|---|---|---|
| hcg_gain | 5.9865 | 5.9784 | +0.14 % | column.hcg_gain |
| lcg_gain | 0.59769 | 0.59769 | +0.00 % | column.lcg_gain |
| gain_ratio | 10.016 | 10.002 | +0.14 % | column.gain_ratio |
| hcg_offset_mv | 3.0252 | mismatch run at tt only |  | offset |
| lcg_offset_mv | -0.87205 | none recorded |  |  |
| hcg_inl_pct | 0.003904 | 0.0048243 | -19.08 % | hcg_linearity.inl_pct |
| hcg_range_v | 0.14968 | 0.26204 | -42.88 % | hcg_linearity.range_v |
| lcg_inl_pct | 0.0003383 | 0.00054665 | -38.11 % | lcg_linearity.inl_pct (temp=0 vdd=3.0) |
| lcg_range_v | 1.6729 | 1.9229 | -13.00 % | lcg_linearity.range_v (temp=0 vdd=3.0) |
| hcg_noise_uv | 97.645 | 97.432 | +0.22 % | noise.hcg_noise_uv |
| reset_sample_uv | 53.138 | 77.781 | -31.68 % | noise.reset_sample_uv |
| amplify_uv | 43.843 | 56.851 | -22.88 % | noise.amplify_uv |
| flicker_uv | 14.865 | none recorded |  |  |
| adc_ktc_uv | 15.199 | 14.534 | +4.58 % | noise.adc_ktc_uv |
| column_uv | 65.854 | none recorded |  |  |
| lcg_full_scale_ke | 140.54 | none recorded |  |  |
| hcg_floor_e | 0.61028 | none recorded |  |  |
| dr_db | 107.25 | none recorded |  |  |
