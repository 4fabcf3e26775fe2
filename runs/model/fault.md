Written by python3 -m model.comparison fault from build/fault/before.txt and build/fault/after.txt.

# The model under a planted fault

The model bench at tt, on the project as it is and on a copy with tests/faults/cs_unit_on_cf_both_views.patch applied and rebuilt. The patch reads:

> Deliberate test bug: one unit of Cs, the one just above a CF row in the layout and CS24 in
> the schematic, has its bottom plate on ota in place of col in both views, so LVS matches a
> network of 23 units of Cs and 5 of CF and the HCG gain falls to about 4.6.

| figure | as built | with the fault | change |
|---|---|---|---|
| hcg_gain | 5.9875 | 4.5907 | -23.33 % |
| lcg_gain | 0.59832 | 0.59832 | +0.00 % |
| gain_ratio | 10.007 | 7.6726 | -23.33 % |
| hcg_offset_mv | 1.7636 | 1.4056 | -20.30 % |
| lcg_offset_mv | -0.57402 | -0.57294 | -0.19 % |
| hcg_inl_pct | 0.0034572 | 0.002535 | -26.67 % |
| hcg_range_v | 0.14986 | 0.19554 | +30.48 % |
| lcg_inl_pct | 0.00046263 | 0.00046263 | +0.00 % |
| lcg_range_v | 1.6707 | 1.6707 | +0.00 % |
| hcg_noise_uv | 95.913 | 100.17 | +4.44 % |
| reset_sample_uv | 53.158 | 53.788 | +1.19 % |
| amplify_uv | 43.958 | 50.037 | +13.83 % |
| flicker_uv | 15.893 | 16.951 | +6.66 % |
| adc_ktc_uv | 15.127 | 19.73 | +30.43 % |
| column_uv | 62.927 | 62.927 | +0.00 % |
| lcg_full_scale_ke | 140.39 | 140.39 | +0.00 % |
| hcg_floor_e | 0.59946 | 0.62604 | +4.43 % |
| dr_db | 107.39 | 107.02 | -0.34 % |
| hcg_gain_transistors | 5.9804 | 4.5863 | -23.31 % |
| gain_agreement_pct | 0.11885 | 0.096516 | -18.79 % |
