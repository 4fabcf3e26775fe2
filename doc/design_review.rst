Design review
=============

The plan of growrange-column was reviewed before design work by reviewers who had only the specification, the plan and the locked limits, and it was fixed for what they found. A second reading of the plan and the specification later added three cases (R1 to R3 below), which were checked against the built column. A review of the landed column later added R4 to R12. Each row names the test or run that covers it. Every run named here is part of ``signoff run signoff/column.toml`` in CI, with ota and sc_net extracted from their layout and col_sink and bias as schematics with estimated wire loads, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - After a dark LCG line the floating column-side plate of Cser sits near V_RL, and an HCG overload lifts it to about 4 V at tt and 4.65 V at ff_cold, which forward-biases the ph_ls PMOS junction and overstresses the NMOS.
     - serious
     - Two series NMOS, gated by ph_rst and the inverted ph_ls, pull the plate to vss in the HCG reset step, so it stays between 0 V and vdd - vclamp.
     - ``overload`` bench at every corner: plate_max_v with the project's row overload_plate (at least 0.3 V below vdd) and lcg_error_pct with overload_lcg (within 1%).
   * - 2
     - The ADC's sampling capacitor is also the LCG clamp capacitor, and 0.1 us between the HCG sample and the LCG clamp loses the HCG sample in any real ADC.
     - serious
     - A 10 us conversion window follows each ADC sample, with every phase and the pixel held.
     - ``column`` bench with both windows at full length, printing hcg_droop_mv and lcg_droop_mv.
   * - 3
     - With a fixed 0.5 pF ADC capacitor the cap corners move the LCG gain by 10%, and the gain ratio leaves 10 within 3% at ss and at ff_cold.
     - serious
     - The ADC capacitor is 10 units of the array's cap_cmim in every bench, and this is an integration requirement.
     - gain_ratio row of the ``column`` bench at all four corners.
   * - 4
     - The reset phase margin was to be taken at the heaviest load, while a single-stage OTA is least stable at its lightest. With ph_out open and no Cs the margin was 30 to 50 degrees.
     - serious
     - Cs stays on the column through both reads, so every unity-gain state has at least Cs and Cp. The margin is taken at the lightest load of the sequence.
     - ``stability`` bench, pm_reset_deg at the LCG read after ph_out opens and pm_amplify_deg in the HCG amplify configuration, at every corner.
   * - 5
     - With body effect the column resets near vdd - 1.33 V at ss, 3.0 V and 0 C, so the 1.3 V LCG span ends 20 mV above the sink's assumed compliance.
     - serious
     - The column range is 0.35 V to vdd - 1.3 V, and the sink holds its current within 2% down to 0.25 V.
     - lcg_range and lcg_inl rows of the ``lcg_linearity`` bench at 3.0 V and 0 C, which also prints col_bottom_v and sink_bottom_ua. The ``col_sink_dc`` block bench sweeps col from 0.25 V to 2.3 V.
   * - 6
     - The settling budget had no line for the column's slew and pole in series with the OTA.
     - minor
     - The budget holds both, and the input device has gm of at least 45 uS.
     - hcg_settle row of the ``settle`` bench, whose column step comes from the pixel model through the real follower.
   * - 7
     - The noise budget left out the pixel follower's 1/f noise and mis-summed its lines.
     - minor
     - The readout figure covers the readout's own devices and the ADC's kT/C, with the follower as its noiseless output resistance. The follower's noise is printed apart.
     - ``noise`` bench, hcg_noise_uv and pixel_noise_uv, labelled as estimates.
   * - 8
     - The thick oxide is rated for 3.3 V and the top supply is 3.6 V.
     - minor
     - The datasheet records a 0.3 V overstress at 3.6 V as a reliability caveat.
     - None in simulation. The caveat stands in the reliability section of doc/datasheet.md.
   * - R1
     - Binding rows judged on the schematic can pass while the extracted core misses them. 8 fF of coupling from ota, out and the floating Cser plates to inn takes the HCG gain from 6.0 to 5.77 and the ratio to 9.6, while estimated loads to ground still read 10.
     - serious
     - Every binding row is to be judged on gr_column with the extracted ota and sc_net, coupling capacitance included, at every corner of its row, and only that result gates a release.
     - ``signoff run signoff/column.toml`` simulates ota and sc_net from their extracted layout in every bench, and the README's table gives those figures. The extracted coupling from out to inn is 0.00 fF, and inn to ota 3.9 fF, most of it CF's own plate fringe. doc/notes/schematic-against-extracted.md compares every row.
   * - R2
     - A gain taken from one signal level against vclamp counts the fixed injection offset as gain, which can move a ratio of 9.65 above the 9.7 limit and puts the model and the transistors 0.9% apart although both are right.
     - serious
     - The column bench runs the whole sequence at two signal levels in two lanes and takes each gain as the slope between them. The model does the same at the column steps of its own two-lane HCG read, and gives each mode's injection offset apart as the read of a zero step.
     - ``column`` bench. It also prints one_level_ratio for comparison (9.917 against a slope ratio of 9.905 at tt, signoff sim of the column bench, schematic). ``model`` bench with the model_gain row: 0.12% at tt and 0.14% at worst (ff_cold), extracted ota and sc_net, ``make model`` of 2026-12-22.
   * - R3
     - Integrating only the noise at inn in the reset configuration misses the column noise that Cs stores at the reset sample, so white column noise is counted once instead of twice.
     - serious
     - The noise bench integrates the sampled charge Cs (inn - col) + CF (inn - ota) + Cp inn over CF, with the gate charge of the input device taken from its current, in the reset configuration.
     - ``noise`` bench, reset_sample_uv and the hcg_noise row.
   * - R4
     - pm_reset was 62.1 deg at ff_cold with a unity crossing near 13 MHz, and extraction adds capacitance on the OTA's nodes.
     - serious
     - The reset gate was not the cause (4 and 10 times wider gave 62.9 and 63.7 deg). The mirror pole (16 MHz) and the NMOS cascode sources were. The mirror is now 2u/2u and the NMOS cascodes 15u/1.5u.
     - pm_reset row of the ``stability`` bench, 74.5 deg at ff_cold extracted, and the stability runs at the crossings in runs/crossings/ (75.1 deg or more). ota_stability in signoff/ota.toml, 78.6 deg at ff_cold.
   * - R5
     - The OTA's output PMOS cascode M6 left saturation near out = 2.25 V at ss_hot, 83 mV from the edge at 2.17 V, while vdd - p2 was about 0.58 V.
     - serious
     - The PMOS stacks of the bias tree now set vdd - vcp to 1.40 V at tt, which shares the headroom between M6 and M8.
     - ``headroom`` bench and the project's row ota_headroom (at least 0.1 V at every corner), 0.135 V at ss_cold extracted. It also prints the sink's own margin and current change, without a row.
   * - R6
     - hcg_settle was 1.25 us at ss_hot, 17% under its limit, and extraction would add to it.
     - minor
     - Current moved from the bias tree's vcn replica into the sink, and the network's plate buses moved under the dummy columns, which cut the column's Miller coupling. The aim of 1.2 us extracted is not met (1.30 us), because about 1 uA more would be needed against a power cap of 32 uW at tt.
     - hcg_settle row of the ``settle`` bench. doc/notes/settling-budget.md and doc/notes/sc_net-bus-coupling.md record the attempts.
   * - R7
     - The gain ratio depends on the matching of the MIM units, which the corner runs do not show.
     - serious
     - Common-centroid array with a ring of dummies, and Cser trimmed to 15 units and a 0.3-unit MIM so that the ratio sits at 10.
     - The project's row gain_ratio_mismatch on the ``column`` bench, 30 fixed-seed samples at tt, every sample within 9.7 to 10.3 (9.947 to 10.010). ``make mc`` records the offset sigma over 300 samples.
   * - R8
     - The corners do not reach the crossings of the ranges, where a skewed or mixed corner can break a block.
     - minor
     - None needed so far.
     - ``make corners`` runs each block's shortest bench and the column, settle, stability and headroom benches at eight crossings, recorded in runs/crossings/ with their failures. They stay out of CI.
   * - R9
     - range_v was the swept span itself, so the range rows could not fail.
     - serious
     - The linearity benches sweep past the required span until the INL over the growing span exceeds 0.5% of it or a rail is reached, and range_v is the last span that passed.
     - hcg_range and lcg_range rows, with range_stop_v printed, and tests of the range search in tests/.
   * - R10
     - The noise, linearity, settle and offset measurements and the sink lane choice had no known-answer tests, so a factor of 2 in the noise would have passed.
     - serious
     - Known-answer tests with made-up runs, both orders where a worst is picked, and garbled inputs.
     - ``make test``.
   * - R11
     - The overload bench read only the plate's highest voltage, so a negative swing of the plate after a bright LCG line would pass.
     - minor
     - A third lane reads a full-scale LCG line before the HCG overload, and the plate's lowest voltage is printed.
     - The project's row overload_plate_low (at least -0.3 V), -0.002 V at ff_cold extracted.
   * - R12
     - The column-noise figure of the sink took the follower as 15 kohm, and the pixel model's is 31 kohm at tt, so it was about half the real one.
     - minor
     - The col_sink_dc bench now uses 31 kohm, and the sink's note and the bias filter's comment give the corrected figures.
     - ``col_sink_dc`` block bench, about 62 uV at tt. The noise bench was never affected, because it takes the follower's resistance from its own AC run.

