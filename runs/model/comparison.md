Written by python3 -m model.comparison from runs/model/model.txt and the records in runs/corners.

# Model against transistors

Each figure of the model at a corner stands beside the same figure of the transistors' recorded run at that corner, with the model's value over the transistors' less one. Noise figures on both sides are estimates. The transistors' LCG linearity is recorded at 3.0 V and 0 C at every corner, and their offset is the spread of the mismatch run at tt, while the model gives the systematic injection offset.

## tt (3.3 V, 27 C)

| figure | model | transistors | model / transistors - 1 | record |
|---|---|---|---|---|
| hcg_gain | 5.9922 | 5.9825 | +0.16 % | column.hcg_gain |
| lcg_gain | 0.59811 | 0.59825 | -0.02 % | column.lcg_gain |
| gain_ratio | 10.018 | 10 | +0.18 % | column.gain_ratio |
| hcg_offset_mv | -1.9052 | -3.075 to 2.864, sigma 1.31 |  | offset.hcg_offset_mv (mismatch) |
| lcg_offset_mv | 0.34499 | none recorded |  |  |
| hcg_inl_pct | 0.0038306 | 0.0044849 | -14.59 % | hcg_linearity.inl_pct |
| hcg_range_v | 0.15036 | 0.26143 | -42.49 % | hcg_linearity.range_v |
| lcg_inl_pct | 0.00043881 | 0.00047897 | -8.38 % | lcg_linearity.inl_pct (temp=0 vdd=3.0) |
| lcg_range_v | 1.6697 | 1.5439 | +8.15 % | lcg_linearity.range_v (temp=0 vdd=3.0) |
| hcg_noise_uv | 87.812 | 88.31 | -0.56 % | noise.hcg_noise_uv |
| reset_sample_uv | 54.777 | 72.152 | -24.08 % | noise.reset_sample_uv |
| amplify_uv | 44.142 | 48.615 | -9.20 % | noise.amplify_uv |
| flicker_uv | 16.549 | none recorded |  |  |
| adc_ktc_uv | 15.116 | 15.146 | -0.20 % | noise.adc_ktc_uv |
| column_uv | 47.534 | none recorded |  |  |
| lcg_full_scale_ke | 140.44 | none recorded |  |  |
| hcg_floor_e | 0.54882 | none recorded |  |  |
| dr_db | 108.16 | none recorded |  |  |

## ss_hot (3 V, 70 C)

| figure | model | transistors | model / transistors - 1 | record |
|---|---|---|---|---|
| hcg_gain | 5.9924 | 5.9837 | +0.15 % | column.hcg_gain |
| lcg_gain | 0.59904 | 0.59915 | -0.02 % | column.lcg_gain |
| gain_ratio | 10.004 | 9.987 | +0.17 % | column.gain_ratio |
| hcg_offset_mv | -2.416 | mismatch run at tt only |  | offset |
| lcg_offset_mv | 0.49036 | none recorded |  |  |
| hcg_inl_pct | 0.0035761 | 0.0041533 | -13.90 % | hcg_linearity.inl_pct |
| hcg_range_v | 0.15044 | 0.23133 | -34.97 % | hcg_linearity.range_v |
| lcg_inl_pct | 0.00062583 | 0.00042208 | +48.27 % | lcg_linearity.inl_pct (temp=0 vdd=3.0) |
| lcg_range_v | 1.6669 | 1.5426 | +8.06 % | lcg_linearity.range_v (temp=0 vdd=3.0) |
| hcg_noise_uv | 90.078 | 90.192 | -0.13 % | noise.hcg_noise_uv |
| reset_sample_uv | 56.154 | 73.294 | -23.39 % | noise.reset_sample_uv |
| amplify_uv | 45.446 | 50.239 | -9.54 % | noise.amplify_uv |
| flicker_uv | 17.966 | none recorded |  |  |
| adc_ktc_uv | 15.421 | 15.449 | -0.18 % | noise.adc_ktc_uv |
| column_uv | 48.32 | none recorded |  |  |
| lcg_full_scale_ke | 140.22 | none recorded |  |  |
| hcg_floor_e | 0.56299 | none recorded |  |  |
| dr_db | 107.93 | none recorded |  |  |

## ss_cold (3 V, 0 C)

| figure | model | transistors | model / transistors - 1 | record |
|---|---|---|---|---|
| hcg_gain | 5.9927 | 5.9841 | +0.14 % | column.hcg_gain |
| lcg_gain | 0.59904 | 0.59916 | -0.02 % | column.lcg_gain |
| gain_ratio | 10.004 | 9.9875 | +0.17 % | column.gain_ratio |
| hcg_offset_mv | -2.2371 | mismatch run at tt only |  | offset |
| lcg_offset_mv | 0.42867 | none recorded |  |  |
| hcg_inl_pct | 0.0031868 | 0.0035476 | -10.17 % | hcg_linearity.inl_pct |
| hcg_range_v | 0.1504 | 0.23169 | -35.09 % | hcg_linearity.range_v |
| lcg_inl_pct | 0.0005661 | 0.00042208 | +34.12 % | lcg_linearity.inl_pct (temp=0 vdd=3.0) |
| lcg_range_v | 1.667 | 1.5426 | +8.06 % | lcg_linearity.range_v (temp=0 vdd=3.0) |
| hcg_noise_uv | 81.348 | 79.538 | +2.28 % | noise.hcg_noise_uv |
| reset_sample_uv | 49.563 | 64.621 | -23.30 % | noise.reset_sample_uv |
| amplify_uv | 40.112 | 44.277 | -9.41 % | noise.amplify_uv |
| flicker_uv | 16.005 | none recorded |  |  |
| adc_ktc_uv | 13.759 | 13.783 | -0.17 % | noise.adc_ktc_uv |
| column_uv | 45.897 | none recorded |  |  |
| lcg_full_scale_ke | 140.22 | none recorded |  |  |
| hcg_floor_e | 0.50843 | none recorded |  |  |
| dr_db | 108.81 | none recorded |  |  |

## ff_cold (3.6 V, 0 C)

| figure | model | transistors | model / transistors - 1 | record |
|---|---|---|---|---|
| hcg_gain | 5.9917 | 5.9807 | +0.18 % | column.hcg_gain |
| lcg_gain | 0.59699 | 0.59715 | -0.03 % | column.lcg_gain |
| gain_ratio | 10.036 | 10.015 | +0.21 % | column.gain_ratio |
| hcg_offset_mv | -1.4126 | mismatch run at tt only |  | offset |
| lcg_offset_mv | 0.2772 | none recorded |  |  |
| hcg_inl_pct | 0.0043512 | 0.0052505 | -17.13 % | hcg_linearity.inl_pct |
| hcg_range_v | 0.15029 | 0.26178 | -42.59 % | hcg_linearity.range_v |
| lcg_inl_pct | 0.00032137 | 0.00057391 | -44.00 % | lcg_linearity.inl_pct (temp=0 vdd=3.0) |
| lcg_range_v | 1.6729 | 1.6548 | +1.09 % | lcg_linearity.range_v (temp=0 vdd=3.0) |
| hcg_noise_uv | 87.515 | 88.431 | -1.04 % | noise.hcg_noise_uv |
| reset_sample_uv | 54.935 | 72.599 | -24.33 % | noise.reset_sample_uv |
| amplify_uv | 44.043 | 48.143 | -8.52 % | noise.amplify_uv |
| flicker_uv | 15.547 | none recorded |  |  |
| adc_ktc_uv | 15.186 | 15.222 | -0.24 % | noise.adc_ktc_uv |
| column_uv | 47.212 | none recorded |  |  |
| lcg_full_scale_ke | 140.71 | none recorded |  |  |
| hcg_floor_e | 0.54697 | none recorded |  |  |
| dr_db | 108.21 | none recorded |  |  |
