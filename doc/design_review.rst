Design review
=============

The plan of growrange-column was reviewed before design work by reviewers who had only the specification, the plan and the locked limits, and it was fixed for what they found. A second reading of the plan and the specification later added three cases (R1 to R3 below), which were checked against the built column. A review of the landed column later added R4 to R12, the review of the plan for a strip at the sensor's pitch with the bias shared by the array added S1 to S4 and R13 to R17, and the third review, of standby, the triple-gain read and a narrower strip, added T1 to T5. Each row names the test or run that covers it. Rows up to R12 were judged on the first core (ota and sc_net drawn, col_sink and bias schematics), and the strip superseded their figures where a row says so; from S1 on every run simulates the drawn strip and bias block extracted, and from T1 on the strip between the array's end caps.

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
     - pm_reset row of the ``stability`` bench at every corner, and ota_stability in signoff/ota.toml. The first core's figures (74.5 deg at ff_cold, 75.1 deg or more at the crossings) were superseded by the strip. On the drawn strip the stability runs at the eight crossings give pm_reset of 78.7 deg or more, worst at ss_bcs (``make crossings``, runs/crossings/stability.txt).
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
     - ``make crossings`` (which ``make corners`` calls) runs each block's shortest bench and the column, settle, stability and headroom benches at eight crossings on the drawn strip, recorded in runs/crossings/ with table.md and their failures. Every row read there is met. They stay out of CI.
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

   * - S1
     - A bright row streaks the dark columns: 159 columns step col together, couple into the shared vcs and vbs, and a line held by one column's branch recovers in 10 to 20 us, so the dark read moves by about 0.8 mV at out.
     - serious
     - The bias block's branches are sized for the array (15 to 30 uA each, 108 uA in all), each strip decouples vcs, vcn and vcp with one MIM unit, and the sink's bottom device has about 0.1 V of saturation margin. The drawn sink first coupled col into vbs by 0.18 fF, which made the LCG streak 0.7 mV; vbs now crosses col on Metal4 over a vss patch.
     - ``streak`` bench (one instance carries 159 columns' currents, capacitive ones included, through current-controlled sources, on the lane's own vclamp), runs/array/streak.txt at every corner. The bench prints the bright column's read at each sample and refuses a run whose bright read is more than 10% from full scale. Neither the HCG nor the LCG streak meets its aim of a tenth of hcg_noise, nor does the 0.2 us line settling, and all three stand in signoff/pending. An earlier record joined the bright column to a floating vclamp node, so its bright column read nothing and its figures were wrong.
   * - S2
     - The first lines after power-up are read with the bias unsettled, because one column's branch currents charge the array's lines.
     - serious
     - Every line has an array-sized branch and settles within about 2.6 us of supply-up. vbs is filtered hard for row noise and takes about 150 to 220 us, so the array is read from a stated wake time of 400 us.
     - ``wake`` bench, runs/array/wake.txt: wake_us at every corner, and the drift of a dark HCG read at 400 us against the same read in steady state, both at a 20 ns step. A read 20 us after supply-up drifts by -6 times col's own drift across the window (early_drift_over_col), and col reaches 1 mV of its level with the sink current (wake_col_us), so the first-line drift is the column following the vbs filter through the sink, passed on through Cs, not a slow node of the OTA (doc/notes/bias-array-wake.md). Standby removes the supply-up wake from normal operation (T1).
   * - S3
     - Row noise is three to four times its aim, because the vbs filter's corner sits under the double-sampling band and vclamp's noise has no budget.
     - serious
     - The vbs filter is about 0.31 Mohm of rhigh into 49 pF of MIM (corner 9.6 to 19 kHz by bias_dc) and returns to the sinks' vss rail. vclamp's noise in the double-sampling band is an integration requirement in the datasheet.
     - ``noise`` bench, row_noise_uv with its vbs and vclamp parts, runs/corners/noise.txt. The block's own lines give about 7 uV; with vclamp's 1 kohm source line the row is 14.4 uV at tt, over its aim, and stands in signoff/pending.
   * - S4
     - Far columns lose current to the drop on the supply rails.
     - serious
     - vdd and vss cross the strip as 3.0 um of TopMetal2, fed from both ends. The lane puts the column under test in the middle of the rails and at the far end of the bias lines, with the other 159 columns' current in the rails.
     - Every bench on the lane. The column bench prints vdd_drop_mv and vss_rise_mv, at most 0.52 mV and 0.95 mV (runs/corners/column.txt), against an aim of 3 mV.
   * - R13
     - The first core was 29.6 um wide and could not abut: inn's feed started at one edge and out's ended at the other, and its bias tree with a 48 um filter MIM sat in every column.
     - serious
     - The column is one strip of 8.0 um (col_sink, sc_net and ota stacked, doc/strip.md) with rails at fixed heights and vss lines at both edges, and the bias block is drawn once for the array.
     - ``signoff run signoff/gr_column.toml``: DRC and LVS of the strip and of a tile of three abutted strips, the LEF check and the gain ratio on the strip alone. The neighbours put 0.15 fF into inn and 1.0 fF into out (runs/layout/tile_coupling.txt), after a TopMetal1 shield at each strip's right edge cut 19 fF and 12 fF.
   * - R14
     - The wires between ota and sc_net were not drawn, and the long buses of a narrow stack load the OTA and the column. The first strip settled in 1.478 us at ss_hot against 1.119 us on the schematic.
     - serious
     - Cells abut with their crossings at fixed places, so no wire joins them, and every bench simulates the strip extracted flat. The buses lost their shields except inn's, which took ota from 154 to 53 fF and col from 282 to 126 fF to vss.
     - hcg_settle and pm rows of ``signoff run signoff/column.toml`` on the drawn strip; doc/notes/sc_net-strip-bus-load.md.
   * - R15
     - Any capacitance on out beyond the ADC's 10 units is part of the LCG divider (50 fF moves the ratio to about 10.37), and the model took the ADC capacitor and vclamp as constants.
     - minor
     - Cser's trim is set on the strip with its wiring past the OTA. The model reads the ADC capacitor from the lane's adc_cap and vclamp from the bench, and its junction bench measures out on the whole strip. The datasheet gives out's load budget.
     - model_gain row and runs/model/comparison.md; tests of the netlist reader in tests/test_model.py.
   * - R16
     - lcg_range could fail only at a rail, and near 1.79 V of span the sink had already collapsed.
     - minor
     - The range also stops where the sink current has fallen by 2 % from the top of the column, and range_stop_v says where.
     - lcg_range row; tests of the range search in tests/test_measure.py.
   * - R17
     - The noise bench took cf, cwire, Cs/CF and the ADC's 0.5 pF as constants, and the header of the ph_ls fault claimed that the gate stops conducting in the LCG read.
     - minor
     - The noise bench measures the ratios at inn and the ADC capacitor in the deck. The fault's header says what it does: the PMOS joins col to the plate reset in the HCG reset, the column sits near 1.76 V and draws about 26 uA.
     - ``noise`` bench (cs_over_cf, rest_over_cf, adc_pf) and the function_typ fault of signoff/column.toml.
   * - T1
     - The held vbs leaks through its hold switch. A 1/0.6 um switch at fast and 70 C leaks about 0.8 pA, which droops the filter and the sinks' gates by about 6 mV in 0.5 s, and the sinks then wake 6 % low and recover with the filter's 15 to 20 us. If the mirror stops before the hold opens, the filter loses charge for the whole overlap.
     - serious
     - Two series hold switches gated by en itself, so they open before the inverters that stop the tree, with their middle node lifted to vdd in standby (376 fA at ff, 3.6 V and 70 C against 4.2 pA for one switch), and a bypass of the filter's resistor that a kick capacitor turns on at en rising and a resistor turns off over about 23 us. The longest stated standby is 2 s and the stated wake time 20 us (doc/notes/bias-standby.md).
     - ``standby`` bench at every corner, which starts its wake with the held node drooped by the leakage that the kit's models give over 2 s at that corner: the project's rows wake_time, wake_read_drift and wake_gain in signoff/column.toml, and the fault tests/faults/vbs_hold_beyond_filter.patch, which wake_read_drift catches (105 mV at tt, runs/array/standby_fault.txt; caught in the clean-clone sign-off of a43fc9c and later commits). At ff, 3.6 V and 70 C, outside the specification's corners, the first read's drift is 0.104 mV against 0.1 mV, and the bypass still conducts weakly through the first read; both stand in signoff/pending.
   * - T2
     - The reference side has no standby state. A source that keeps pushing into ibias lifts the pin to vdd, and the PMOS copies drive about 3.2 mA into lines held at vss.
     - serious
     - In standby the ibias pin is cut off from the tree, the reference and mirror gates go to vss and the PMOS master's gates to vdd, vbt, vcn and vcs go to vss and vcp to vdd. The reference and vclamp may be off in standby, and the wake counts from the later of en rising and both being valid.
     - ``standby`` bench with the lane's reference mirror left on: the project's rows standby_current (the array, at most 1 uA) and standby_reference (the ibias pin, at most 1 nA), and standby_rails, every node of the column within the rails with the row selected and deselected.
   * - T3
     - Turning the plates over for a 6.0 um strip adds about 4 fF a unit on inn and out, which slows hcg_settle to about 1.5 us at ss_hot and moves the gain ratio by about 5 % before trim.
     - serious
     - The flip is rejected. The next strip keeps the plate assignment and one TopMetal1 shield a strip, at 6.6 um. This concerns a strip narrower than the drawn 8.0 um one, which is not drawn yet.
     - Not run yet. The extraction of the 6.6 um strip and of its tile, with hcg_settle and the gain ratio on the strip between the end caps, will cover it. It stands in signoff/pending.
   * - T4
     - With the plates turned over, the neighbours' top plates still reach inn through the bottom plates' rim, about 1.9 fF, and two bright neighbours put about 2.2 mV at out.
     - serious
     - Same as T3. The coupling into inn must stay at most 0.5 fF on the tile's extraction. This too concerns the narrower strip, not drawn yet.
     - Not run yet for the narrower strip. On the 8.0 um strip the tile's extraction gives 0.15 fF into inn (runs/layout/tile_coupling.txt); the 6.6 um tile's extraction will cover it.
   * - T5
     - With standby the average power at a few frames a second is still mostly the active power times the duty, not the standby current or the wake.
     - moderate
     - The active current stays the first lever, and the datasheet gives the average power a column from each mode's own row time, the measured standby current and the wake time.
     - The datasheet's plot of average power against frame rate from 0.5 to 60 frames a second (doc/power_rate.png), from power_uw at tt in the sign-off record and the ``standby`` bench's figures in runs/array/standby.txt.
