# Noise testbench on the strip, and the row noise of the shared bias

The noise testbench runs the strip (gr_column) as one subcircuit in the array's lane, so it can no longer break the OTA's input to read the gate current. The charge sampled on inn when ph_rst opens is now taken from the voltages at inn, ota and col, which are nets of gr_column itself:

Q / CF = Cs/CF (inn - col) + (inn - ota) + Crest/CF inn

Crest is everything else on inn (wiring, the reset switch and the input device's gate). The deck measures both ratios before its noise runs, from KCL at inn in the amplify configuration at 10 kHz, once driven at col and once at vclamp. The ADC's capacitance comes from an AC run of the lane's adc_cap. Nothing in the estimate is a typed constant any more, and a missing or out-of-range ratio fails the measurement.

## Against the cut testbench

The old testbench (open_lane, cut at the OTA's gate, cf = 202 fF and cwire = 56 fF typed in) and the new one were run with `signoff sim signoff/column.toml noise --corner tt --samples 0` (and `--corner ss_hot`), with and without `--schematic`.

| run | old hcg_noise_uv | new hcg_noise_uv | old reset sample | new reset sample |
| --- | --- | --- | --- | --- |
| schematic, tt | 89.79 | 85.95 | 72.45 | 67.72 |
| ota, sc_net and bias extracted, col_sink schematic, tt | 84.36 | 85.09 | 70.09 | 71.03 |
| schematic, ss_hot | 91.69 | 87.78 | 73.63 | 68.94 |
| ota, sc_net and bias extracted, col_sink schematic, ss_hot | 86.67 | 86.79 | 71.63 | 71.99 |

On the schematic the old figure is high because it adds 56 fF of wiring that the schematic does not have. We checked the formulation alone on the old deck's own circuit at tt on the schematic, where the gate charge can still be read: the exact charge without the typed wiring gives a reset sample of 69.63 uV and the new sum gives 67.87 uV, 2.5% low. The difference is the input device's gate. Its charge follows inn - tail, and vclamp drives the pair in common mode, so the measured Crest holds only part of Cgs. The extracted strip carries Crest/CF = 0.85 (172 fF) on inn against the 56 fF that the old deck assumed, so there the old figure was low.

## Row noise

Row noise is the part of hcg_noise that disappears when the column's bias lines (vbt, vcn, vcp, vbs, vcs) and vclamp are held quiet at the column by 1 F to ground, which keeps every DC level. The reference current enters through the lane's 1:1 PMOS mirror, so the mirror's noise is included. The reference current itself is an ideal source and adds none.

| figure | schematic, tt | extracted, tt | schematic, ss_hot | extracted, ss_hot |
| --- | --- | --- | --- | --- |
| hcg_noise_uv | 85.95 | 85.09 | 87.78 | 86.79 |
| row_noise_uv | 13.61 | 13.51 | 13.50 | 13.37 |
| row_vbs_uv | 6.07 | 5.82 | 6.06 | 5.80 |
| row_vclamp_uv | 11.99 | 12.03 | 11.87 | 11.87 |
| row_rest_uv (all but vbs) | 12.18 | 12.20 | 12.07 | 12.05 |
| pixel_noise_uv | 71.31 | 71.31 | 74.73 | 74.73 |

"Extracted" is ota, sc_net and bias from their layout with col_sink as a schematic (signoff/column.toml). With every cell extracted (`signoff sim signoff/bias.toml noise --corner tt --samples 0`) hcg_noise_uv is 85.07 and row_noise_uv 13.52.

The aim is a tenth of hcg_noise (8.5 uV), which is missed by about 60%. vclamp is most of it. In the lane vclamp is an ideal 1.3 V behind the 1 kohm reference line and 225 ohm of array line, with 6.7 pF of the other columns' gates on it. That gives 54.6 uVrms at the column, double sampled from 10 Hz to 1 GHz (clamp_noise_uv). The column passes 0.22 of it to the input (clamp_transfer), because most of the line's noise lies above the column's closed-loop bandwidth. In the double-sampling band the gain is larger. At 10 kHz vclamp reaches the reset sample at 1.03 (schematic) to 1.14 (extracted) and the ADC sample at 1.20 to 1.31 per volt, referred to col. The extracted figures are higher because the wiring on inn adds to the non-inverting gain.

## Requirement on vclamp

With vbs at 5.8 uV and the other lines at about 2 uV, vclamp may add at most 5.9 uV to the row noise if the row is to stay within a tenth of hcg_noise. That is 0.49 of the lane's present vclamp figure, so the noise power on vclamp at the column must be about a quarter of what 1.2 kohm of thermal noise gives behind the line's 6.7 pF. In the double-sampling band, where each volt of the difference between the two samples reaches the input at about 1.14, the datasheet must ask for vclamp noise of at most about 5 uVrms there, tighter than the 8 uVrms that the architecture estimated. The fix is on the reference side (a lower output resistance or a larger filter capacitor at the array's end). vbs alone is within the aim.
