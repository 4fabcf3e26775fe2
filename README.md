# growrange-column

growrange-column is one column of a double-sampling readout for a lateral-overflow (LOFIC) image sensor, on IHP SG13G2 with sg13_hv MOS devices and cap_cmim capacitors. One OTA and one capacitor network read both conversion gains of the pixel. At high conversion gain (HCG) the column is a switched-capacitor inverting amplifier of gain Cs/CF = 6.0 that drives the ADC's 0.5 pF sampling capacitor. At low conversion gain (LCG) the OTA sits in unity-gain reset and only clamps that same capacitor to vclamp, and the column signal reaches it through a series capacitor Cser. Cser and the ADC's capacitor then form a clamp-and-divide attenuator of gain 0.6, so the ADC's sampling capacitor is also the LCG divider. The two gains are 10 apart, and both reads leave `out` above vclamp.

```
                                            ph_rst
                                 +------------/ -------------+
                                 |         CF 4 units        |
                                 |      +------||-----+      |
   col --+----------||-----------+------| inn         |      |
         |      Cs 24 units             |  -   ota    +------+--- ota ---/ ---+--- out ---> ADC
     col_sink                           |  +  (vclamp)                ph_out  |
         |                                                                    |
   col --+---/ ---+----------------------||-----------------------------------+
          ph_ls   |          Cser 15 units and a 0.3-unit trim        ADC capacitor,
                  +-- plate reset to vss (ph_rst and not ph_ls)       10 units
```

## Results

The figures below are worst over the corners that each row names (tt 3.3 V 27 C, ss_hot 3.0 V 70 C, ss_cold 3.0 V 0 C, ff_cold 3.6 V 0 C), on the drawn strip extracted flat by Magic (capacitance only, coupling included) with its wiring and the bias block extracted from its own layout. Every figure is from `.ci/run` on a clean clone of commit a43fc9c on 2026-12-23 (runs/signoff/), on the newest circuit, the strip between the array's end caps with its trim and the bias block with standby, where all six configurations ended SIGNOFF PASS. The noise figures are estimates from `.noise` plus sampled kT/C, because ngspice has no periodic noise analysis. model_gain and dynamic_range come from the model, whose parameters are simulated on the same netlists at the same corner.

| Row | Limit | Worst, drawn strip | Where |
|---|---|---|---|
| gain error at typical (function_typ) | at most 2 % | 0.30 % | tt |
| gain error (function) | at most 5 % | 0.62 % | ff_cold |
| HCG over LCG gain (gain_ratio) | 9.7 to 10.3 | 10.030 (9.976 to 10.030 over the corners) | ff_cold |
| HCG input-referred noise, estimate (hcg_noise) | at most 250 uVrms | 89.9 uVrms | ss_hot |
| LCG input span (lcg_range) | at least 1.3 V | 1.543 V | ss, 3.0 V, 0 C |
| LCG INL over 1.32 V (lcg_inl) | at most 0.5 % FS | 0.0006 % FS | ff, 3.0 V, 0 C |
| HCG input span (hcg_range) | at least 0.14 V | 0.231 V | ss_hot |
| HCG INL over 0.145 V (hcg_inl) | at most 0.5 % FS | 0.0053 % FS | ff_cold |
| HCG output step (hcg_step) | at least 0.84 V | 0.851 V | ss_cold |
| HCG settling to 0.1 % (hcg_settle) | at most 1.5 us | 1.360 us | ss_hot |
| HCG offset sigma, 30 samples (hcg_offset) | at most 3 mV | 2.00 mV | tt |
| column power (power) | at most 40 uW | 31.56 uW (column 29.29, bias share 2.27) | tt |
| phase margin, HCG amplify (pm_amplify) | at least 60 deg | 100.7 deg | ff_cold |
| phase margin, lightest unity-gain reset (pm_reset) | at least 60 deg | 79.0 deg | ff_cold |
| model HCG gain against transistors (model_gain) | at most 0.5 % | 0.18 % | ff_cold |
| HCG noise at typical, estimate (hcg_noise_typ, stretch) | at most 200 uVrms | 88.1 uVrms | tt |
| dynamic range from the model (dynamic_range, stretch) | at least 100 dB | 108.2 dB | tt |
| OTA saturation margin (ota_headroom, own row) | at least 0.1 V | 0.142 V | ff_cold |
| gain ratio in each of 30 mismatch samples (gain_ratio_mismatch, own row) | 9.7 to 10.3 | 9.952 to 10.037 | tt |
| Cser plate below vdd in overload (overload_plate, own row) | at least 0.3 V | 1.16 V | ff_cold |
| Cser plate above vss in overload (overload_plate_low, own row) | at least -0.3 V | -0.003 V | ss_hot |
| LCG read after overload (overload_lcg, own row) | at most 1 % | 0.000004 % | ss_cold |

Each drawn cell has one locked row of its own, judged in its own configuration with zero DRC errors and an LVS match:

| Row | Limit | Worst, extracted | Where |
|---|---|---|---|
| gain ratio on the strip between the end caps (strip_ratio, signoff/gr_column.toml) | 9.7 to 10.3 | 10.030 | ff_cold |
| HCG settling with the sink drawn (sink_settle, signoff/col_sink.toml) | at most 1.5 us | 1.328 us | ss_hot |
| HCG noise with the bias block drawn (bias_noise, signoff/bias.toml) | at most 250 uVrms | 90.2 uVrms | ss_hot |
| OTA in unity gain at the lightest load (ota_stability, signoff/ota.toml) | at least 60 deg | 79.9 deg | ff_cold |
| LCG clamp-and-divide gain of the network (sc_net_function, signoff/sc_net.toml) | 0.57 to 0.63 | 0.6105 | ss_cold |

The array's own figures, from the records named beside each, on the drawn strip and bias block:

| figure | value | aim | record |
|---|---|---|---|
| row noise, common to every column (row_noise_uv), estimate | 14.3 uVrms at tt, 14.8 at worst (ff_cold); 12.2 of it from vclamp's 1 kohm line, 7.0 from vbs | a tenth of hcg_noise, 8.8 uVrms | runs/corners/row_noise.txt |
| streaking, a dark column's read shift with 159 bright columns, referred to col | HCG -16.7 uV, LCG -124.1 uV at tt (worst -24.1 uV at ss_hot and -124.1 uV at tt), with the bright column reading 0.84 to 0.88 V above vclamp at HCG and 0.74 to 0.76 V at LCG | a tenth of hcg_noise | runs/array/streak.txt |
| settling of the bias lines after the other columns' step | vcn 1.7 us (1.8 us at ss_hot), vcp 1.6 us, vcs 1.5 us, vbs 0.9 us, vbt 0.7 us at tt | 0.2 us | runs/array/streak.txt |
| wake time from power-up, every line, sink and tail within 1 % | 15 us at tt, 29 us at worst (ss_hot) | stated | runs/array/wake.txt |
| wake time from standby, after 2 s | 5.1 us at tt, 5.3 us at worst (ss_hot) | 20 us (own row) | runs/array/standby.txt |
| rail drop at the far column | vdd 0.52 mV, vss 0.95 mV at worst (ss_hot) | 3 mV | runs/corners/column.txt |
| power split at tt | column 29.29 uW, bias share 2.27 uW (the block draws 108 uA, 356 uW for 160 columns) | 28 uW | runs/corners/column.txt, runs/corners/bias_dc.txt |
| hcg_settle at ss_hot with the reference at 0.8, 1.0, 1.2 uA | 1.579, 1.331, 1.162 us | 1.5 us at 0.8 uA, 1.2 us at 1.0 uA | runs/corners/settle_iref.txt |
| neighbour coupling in the tile, into inn and into out | 0.15 fF, 1.0 fF | 0.5 fF into inn | runs/layout/tile_coupling.txt |

The aims that are missed stand in signoff/pending with their best figures and the notes that record the attempts. At typical the HCG gain is 5.983 and the LCG gain 0.5982, from the slope between two signal levels. Over the 300 samples of `make mc` the offset sigma is 1.54 mV (runs/mc/). The pixel follower's own noise is printed apart as pixel_noise_uv (71 uVrms at tt). The kit's MIM model has no voltage coefficient, so the INL figures hold only the nonlinearity of the switches, the OTA and the sink.

## Standby

A capsule or wearable camera reads a few frames a second, so the array sleeps between frames. The bias block's en input is at vdd for active and at vss for standby. In standby the block cuts its ibias pin off from the mirror tree and pulls the reference, mirror and replica gates off, so it draws nothing from vdd or from the reference even while the chip's reference source keeps pushing. vbt, vcn and vcs go to vss, which turns every tail and sink off, and vcp goes to vdd. The vbs filter keeps its charge behind two series hold switches, which en opens before the tree stops, and when en rises a bypass of the filter's resistor, turned on by a kick capacitor and off by a resistor over about 23 us, restores what the held node lost. The design and its failures are in doc/notes/bias-standby.md.

The timing controller holds ph_rst and ph_out high and ph_ls low through standby, so every column sits in its reset state, and it deselects the rows: with the row selects left on the columns' switches leak about 3 uA over the array. The longest stated standby is 2 s, one frame period at 0.5 frames a second. The chip's reference and vclamp may be off in standby, but only the case with both on was simulated. The wake counts from the later of en rising and vclamp valid, and the first read starts 20 us after it. en carries the 11 pF of the kick capacitor.

From the standby bench at the four corners (`make array`, runs/array/standby.txt), on the strip between the end caps and the bias block extracted:

| figure | limit (own row) | tt | worst |
|---|---|---|---|
| array's supply current in standby, rows deselected (standby_current) | at most 1 uA | 1.47 nA | 2.20 nA (ss_hot) |
| current into ibias in standby, source on (standby_reference) | at most 1 nA | 0.05 pA | 0.28 pA (ss_hot) |
| wake time, every line, sink and tail within 1 % (wake_time) | at most 20 us | 5.08 us | 5.29 us (ss_hot) |
| first read's drift less the steady read's (wake_read_drift) | within 0.1 mV | 0.009 mV | 0.059 mV (ff_cold) |
| first read's HCG gain against steady state (wake_gain) | within 2 % | 0.00001 % | 0.00003 % |
| nodes of the columns beyond a rail (standby_rails) | at most 0.3 V | 0.004 V | 0.006 V (ss_hot) |

The bench starts each wake with the held node moved by the leakage that the kit's models give over 2 s at that corner (held_leak_fa, 55 fA at tt, so 1.7 mV over 64 pF), because a microsecond of simulated standby would show nothing. The first read's own drift across its conversion window is 0.04 to 0.17 mV, and the same read in steady state drifts by 0.05 to 0.12 mV, so the row judges the wake's part of it (signoff/pending says so). At 2 frames a second, a column's average power is then about 0.3 uW, most of it the active power times the 1 % duty (the datasheet plots it against frame rate).

## Layout

![strip](doc/strip.png)

The column is one strip, `gr_column`, 8.0 um wide, which is the column pitch. Its three cells are stacked along it, the sink at the top where col enters, then the capacitor stack and the switch rows of sc_net, then the OTA, with out leaving at the bottom edge. The picture shows the strip cut into six bands laid side by side, the top band on the left. Every supply, bias, reference and phase net crosses the strip as a rail at a fixed height, so that 160 strips abut into an array with no wire between them. doc/strip.md gives the floorplan: the rails and their layers, the vss lines at both side edges, the places where nets pass from one cell to the next, and the TopMetal1 shield that each strip carries at its right edge.

| cell | width | height | area |
|---|---|---|---|
| col_sink | 8.00 um | 31.58 um | 253 um2 |
| sc_net | 8.00 um | 547.92 um | 4383 um2 |
| ota | 8.00 um | 75.49 um | 604 um2 |
| gr_column, one column | 8.00 um | 654.99 um | 5240 um2 |
| gr_column_tile, three abutted strips | 24.00 um | 654.99 um | 15720 um2 |
| bias, one for the array | 655.68 um | 191.54 um | 125589 um2 |

The sizes are those that `make layout` prints (runs/layout/sizes.txt). Each cell has one Magic script in layout/ that draws it with the kit's device generators: layout/col_sink.tcl, ota.tcl, sc_net.tcl and bias.tcl, and layout/gr_column.tcl, which stacks the three cells, draws the out wire past the OTA, labels the strip's ports, writes its LEF (every pin on its own metal at the edges, the rest under OBS) and draws the tile of three strips. GDS goes to build/layout/ and is never committed.

![tile](doc/tile.png)

The matching of each cell is drawn in its script. The OTA's input pair is sixteen 5 um fingers a side in ABBA order stacked along the strip, with a dummy at each end whose terminals all sit on the tail, so that neither half is favoured. The capacitor stack holds Cs (24 units), CF (4) and Cser (15 units and a trim MIM of 3.6 by 10.8 um, about 1.2 units) in two point-symmetric halves around the Cser block, with end dummies. Cs and CF share one centroid along the strip. Cser's centroid sits about 1.3 um above it, because the gaps below and above the Cser block differ (7.96 and 5.64 um) and the trim's slot is longer than a unit's. A gradient of 1 % per 100 um turns that into about 0.013 % of Cser. Each unit is 3.6 by 9.2 um, whose area matches the first core's 5.75 um square, because the kit's MIM model scales with area. Only inn is shielded along the stack, and the other buses run bare beside it, which keeps the OTA's load and the column's low (doc/notes/sc_net-strip-bus-load.md). The sink's vbs crosses col on Metal4 over a vss patch, because a bright row that couples into vbs moves every sink together (doc/notes/col_sink-vbs-coupling.md).

The tile's extraction (`make pex`, runs/layout/tile_coupling.txt) puts 0.15 fF from the neighbours' col, out and Cser plates into inn, against an aim of 0.5 fF, and 1.0 fF from each neighbour's out into out. The strip, the tile, the caps, the sink and the bias block pass DRC with zero errors and match their schematics.

## The array

![the array's left end](doc/array_end.png)

`gr_array` is what a sensor places: the bias block turned a quarter at the left end, a 4 um gap, the left end cap, 160 abutted strips and the right end cap (layout/gr_array.tcl, spice/gr_array.spice). It is 1479.54 by 718.05 um, 1.062 mm2, which is 6640 um2 a column with the bias block and the caps. The picture shows the left end: the bias block with its vbs filter, the cap and the first strips. The bias block's outputs reach the strips' rails at their own heights on a few straight Metal4 wires across the block's end, and the vdd and vss rails of TopMetal2 run on over the block. out_k sits at the bottom edge under strip k (k = 0 next to the bias block) and col_k at the strip's top, which is 57.7 um below the array's top edge because the turned bias block is taller than the strips (signoff/pending). ibias and en sit at the bottom edge by the block, vclamp and the phases at the right edge, and vdd and vss at both ends. The LEF is build/layout/gr_array.lef, and runs/layout/gr_array_pins.txt lists every pin.

Each end cap is 2.0 um wide, ends every rail and holds no device (layout/gr_column_held.tcl). The left cap draws the TopMetal1 vss shield that the leftmost strip lacks, and the right cap a copy of a strip's left-edge band of vss metal, because that band is what loads out in the array (doc/notes/array-end-caps.md). The outermost strips then see the neighbours of a middle strip. The LCG gain of the strip beside each cap is within 0.07 % of the tile's middle strip at every corner (lcg_edge bench, edge_left and edge_right in signoff/gr_column.toml), against an aim of 0.2 %.

Every lane simulates the strip as the array holds it: `gr_column_held`, one strip between the two caps, extracted flat. In it out carries 105.8 fF against 86.7 fF on the strip alone, and Cser's trim is set for it. The gain ratio of the strip alone is printed beside it as a stretch row (strip_alone_ratio, about 9.87 at tt).

DRC and LVS of the whole array take about 5 minutes on two cores, so they are kept out of CI and run by `make array-layout`, recorded in runs/layout/gr_array.txt. LVS and the LEF pass. DRC passes every rule but the kit's recommended total MIM area of a chip (MIM.gR): the array holds about 0.30 mm2 of MIM against 0.175 mm2, and a chip that places it must accept that, as signoff/pending says.

## Getting started

The project needs xschem, ngspice 45 with OSDI, Magic, netgen and KLayout, the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), Python 3 with numpy, scipy, matplotlib, pillow and pytest (`requirements.txt`), and the sign-off command `signoff`, which checks DRC and LVS of the drawn cells, runs every bench at every corner on the extracted netlists and judges the figures against the specification. Only a last line of SIGNOFF PASS is signed off.

```
make typ     # whole column at 3.3 V and 27 C: both outputs, both gains, the ratio and the power
make test    # tests of the measurement code, the model and the datasheet generator
```

`make typ` builds the netlists and the layout first (about two minutes), runs the column bench once at tt without mismatch samples (about a minute), and draws col and out of both lanes against time, with the phases, into build/typ.png. The datasheet, doc/datasheet.md, is generated by `make datasheet` from the recorded runs. Other targets:

| target | what it does |
|---|---|
| `make netlist` | netlists the four xschem cells into build/netlist/, and the strip and the tile above them |
| `make layout` | draws every cell, the strip, the tile, the end caps, the strip and the tile between the caps, and the array into build/layout/, prints their sizes into runs/layout/sizes.txt, records the array's pins in runs/layout/gr_array_pins.txt and writes doc/strip.png, doc/tile.png and doc/array_end.png |
| `make cells` | the same without the array, which takes about a minute more; the planted faults rebuild with it |
| `make array-layout` | DRC, LVS and LEF of the whole array, recorded in runs/layout/gr_array.txt |
| `make pex` | matches every drawn cell against its schematic, writes the extracted netlists to build/extracted/ and the tile's neighbour coupling to runs/layout/tile_coupling.txt |
| `make signoff` | `signoff run` on every configuration in signoff/, with each configuration's tables and verdict recorded in runs/signoff/ |
| `make corners` | every bench at every corner, settle and power at 0.8, 1.0 and 1.2 uA of reference, recorded in runs/corners/, then `make crossings` |
| `make crossings` | each block's shortest bench and the column, settle, stability and headroom benches at the eight crossings of the ranges, recorded in runs/crossings/ with table.md |
| `make array` | the streak, wake and standby benches at every corner, recorded in runs/array/ |
| `make schematic` | every bench but overload at every corner with every cell as a schematic, recorded in runs/schematic/ |
| `make mc` | the offset bench over 300 fixed-seed mismatch samples, recorded in runs/mc/ |
| `make curves` | only the benches that the datasheet plots, at their corners, recorded in runs/curves/ |
| `make datasheet` | writes doc/datasheet.md and its plots from the records in runs/ |
| `make model` | the model at every corner, recorded in runs/model/ with its curves at tt and its figures beside the transistors' records |
| `make model-fault` | the model at tt with and without the planted Cs-on-CF fault, recorded in runs/model/fault.md |

One bench at one corner is run with `signoff sim signoff/column.toml BENCH --corner tt`, and with `--schematic` it takes the schematic of every cell. Its deck, log and waveforms land in build/signoff/column.sim.BENCH/. The configurations are:

| configuration | kind | what it judges |
|---|---|---|
| signoff/column.toml | models | every row of the specification on the strip between the end caps extracted flat with its wiring and the bias block extracted, the project's own rows (standby among them); the three cells are listed too, each from its own layout, for the block benches and the model |
| signoff/gr_column.toml | analog | DRC, LVS and LEF of the strip, DRC and LVS of the tile and of both between the end caps, the gain ratio on the strip between the caps, and as stretch rows the ratio of the strip alone and the LCG gain of the edge strips against the middle one |
| signoff/col_sink.toml | analog | the sink drawn and extracted, and HCG settling |
| signoff/bias.toml | analog | the bias block drawn and extracted, and HCG noise |
| signoff/ota.toml | analog | the OTA drawn and extracted, and its unity-gain phase margin |
| signoff/sc_net.toml | analog | the network drawn and extracted, and its LCG clamp-and-divide gain |

## Blocks

The four blocks are xschem leaf cells in xschem/, each device with the reason for its size beside it. `gr_column` in spice/gr_column.spice is hand-written SPICE that wires col_sink, ota and sc_net and holds no device of its own. The bias block is the array's: one instance drives the bias lines of 160 columns. Every cell is drawn, so none carries an estimated wire load.

| cell | content | ports |
|---|---|---|
| col_sink | low-voltage cascode NMOS sink, 3.95 uA at tt, and one MIM unit from vcs to vss | col vbs vcs vss |
| ota | telescopic cascode, NMOS input pair 80u/0.5u, cascoded PMOS mirror load, and one MIM unit each from vcn to vss and from vcp to vdd | inp inn out vbt vcn vcp vdd vss |
| sc_net | transmission gates for ph_rst, ph_out and ph_ls with their inverters, plate reset of Cser, Cs 24, CF 4 and Cser 15 units with a trim MIM, and two end dummies | col inn ota out ph_rst ph_out ph_ls vdd vss |
| bias | reference diode and a cascoded PMOS master from ibias, one array-sized branch for each line (vbt 24 uA, vcn 15 uA with a replica so that vcn follows vclamp, vcp 17 uA, vcs 30 uA), a quiet diode for vbs and its filter of about 0.31 Mohm of rhigh into 49 pF of MIM, 108 uA in all at tt; the standby switches, the hold of the vbs filter and its wake bypass, driven from en | ibias en vclamp vbt vcn vcp vbs vcs vdd vss |

| gr_column port | level | use |
|---|---|---|
| vdd, vss | 3.0 to 3.6 V, 0 V | one analog supply, 3.0 um TopMetal2 rails fed from both ends of the array |
| col | 0.35 V to vdd - 1.3 V | pixel column line at the top edge, loaded by col_sink |
| out | vclamp to vclamp + 0.84 V | ADC sampling capacitor at the bottom edge, 10 units of the array's MIM |
| vclamp | 1.30 V | OTA reference and clamp level, from the chip's reference buffer |
| vbt, vcn, vcp, vbs, vcs | from the bias block | bias lines shared by the array |
| ph_rst, ph_out, ph_ls | vss or vdd | switch phases, high closes the switch |

The bias block's en is a logic input at vss or vdd: vdd for active, vss for standby (see Standby below). The bias block takes 1.0 uA into ibias and is not self-biased, so it needs no start-up circuit. From a cold supply every line and current is within 1 % of final by 13 to 29 us, because the wake bypass recharges the vbs filter, and a dark HCG read at the wake bench's 400 us is within 0.0001 mV of steady state at every corner (runs/array/wake.txt). A read 20 us after supply-up still drifts by up to 2.5 mV, as the column follows vbs through its sink (doc/notes/bias-array-wake.md). The ADC's capacitor must be 10 units of the same cap_cmim as the array, because the LCG gain is the ratio Cser / (Cser + C_adc + Cp_out) and only then do the cap corners cancel. Any capacitance on out beyond those 10 units is part of the divider, about 1.4 fF for 0.1 % of the ratio, so the ADC's input wiring must stay within a few fF.

## Readout sequence

| step | time (us) | ph_rst | ph_out | ph_ls | column | what happens |
|---|---|---|---|---|---|---|
| HCG reset | 0 to 2.0 | 1 | 1 | 0 | V_RH | OTA in unity gain, out at vclamp, Cser plate pulled to vss |
| reset sample | 2.0 | falls | 1 | 0 | V_RH | reset level stored on Cs |
| HCG signal | 2.2 to 4.0 | 0 | 1 | 0 | V_SH | out = vclamp + 6 (V_RH - V_SH), ADC samples at 4.0 |
| HCG conversion | 4.0 to 14.0 | 0 | 1 | 0 | V_SH | all held while the ADC converts |
| LCG clamp | 14.0 to 17.0 | 1 | 1 | 1 | V_SL | out clamped to vclamp |
| clamp release | 17.0 | 1 | falls | 1 | V_SL | signal level stored on Cser |
| LCG reset | 17.2 to 19.5 | 1 | 0 | 1 | V_RL | out = vclamp + 0.6 (V_RL - V_SL), ADC samples at 19.5 |
| LCG conversion | 19.5 to 29.5 | 1 | 0 | 1 | V_RL | all held while the ADC converts |

## Benches

The benches in benches/ are plain ngspice decks. A pixel bench model (an sg13_hv_nmos follower of W/L 1.0/0.5 um with row select, on 500 ohm and 1.5 pF of column line) drives the column, phases come through 2 kohm of kit resistor with 10 ns edges, vclamp through 1 kohm, and `out` is loaded by the 10-unit ADC capacitor. Every lane (benches/lane.spice) holds one bias block fed through a 1:1 PMOS mirror, the column under test at the far end of the bias lines and in the middle of the rails of a 160-column array, the load of the other 159 columns on every bias line, on vclamp and on each phase line, the resistance of the Metal3 lines (225 ohm) and of the TopMetal2 rails across the array, and the other columns' supply and sink current in the rails. Each deck writes its waveforms with `wrdata`, and `python3 -m measure BENCH` computes the figures from them. That package, in measure/, has its own tests in tests/.

| bench | figures | notes |
|---|---|---|
| column | hcg_gain, lcg_gain, gain_ratio, gain_error_pct, power_uw, column_uw, bias_share_uw, vdd_drop_mv, vss_rise_mv, hcg_droop_mv, lcg_droop_mv | full sequence with both conversion windows, two lanes at two signal levels; gains are slopes between them, so a fixed injection offset does not count as gain; the ratio is also judged in 30 fixed-seed mismatch samples |
| noise | hcg_noise_uv, reset_sample_uv, amplify_uv, adc_ktc_uv, pixel_noise_uv | estimate from `.noise` on the strip as one subcircuit, three lanes (reset, amplify, amplify driven at vclamp): the charge sampled on inn in the reset configuration, Cs/CF (inn - col) + (inn - ota) + Crest/CF inn, with both ratios measured in the deck, and the amplify configuration at out, both weighted for double sampling 2 us apart, plus kT/C of the measured ADC capacitor |
| row_noise | row_noise_uv, row_vbs_uv, row_rest_uv, row_vclamp_uv, clamp_noise_uv, clamp_transfer | the same lanes with 1 F altered onto the bias lines and vclamp at the column between runs; row noise is what goes away when they are held quiet; no row reads it (doc/notes/noise-bench-split.md) |
| hcg_linearity | range_v, range_stop_v, inl_pct | seven HCG reads over a 0.145 V column span for the INL, and seven more past it to the output's rail for the range, one lane simulated once for each level |
| lcg_linearity | range_v, range_stop_v, inl_pct, sink_bottom_ua | seven LCG reads over a 1.32 V column span for the INL, and seven more past it for the range, which stops where the INL fails, a rail is reached or the sink current has fallen by 2 %, judged at 3.0 V and 0 C, one lane simulated once for each level |
| settle | step_v, settle_us | full-scale HCG step through the pixel follower |
| offset | hcg_offset_mv | dark HCG read, 30 fixed-seed mismatch samples |
| stability | pm_amplify_deg, pm_reset_deg | loop gain from the closed loop, v(inn) / (v(inp) - v(inn)) with the AC drive on the OTA's inp alone, in the HCG amplify configuration and at the lightest unity-gain reset load (LCG read after ph_out opens); it reads 1.3 to 1.8 degrees above Tian's method (doc/notes/stability-closed-loop.md) |
| overload | plate_max_v, plate_min_v, plate_margin_v, lcg_error_pct | dark or bright LCG line, HCG read at five times full scale, then a full-scale LCG read against the same read after a dark HCG line; it probes Cser's plate by its extracted name, so it runs on the drawn strip only |
| headroom | ota_margin_v, sink_margin_v | smallest Vds - Vdsat of the OTA's devices with out at vclamp, vclamp + 0.84 V and vclamp + 0.90 V, Vds from inner nets and Vdsat from same-size kit replicas in the bench |
| streak | streak_hcg_uv, streak_lcg_uv, bright_hcg_read_v, bright_lcg_read_v, and each line's peak and settling | one instance on the lane's own lines and vclamp carries 159 bright columns' currents, capacitive ones included, through current-controlled sources while the column under test reads dark; the dark read's shift is referred to col; a run whose bright column reads more than 10 % from full scale (0.84 V above vclamp at HCG, 0.78 V at LCG) is refused |
| wake | wake_us, wake_read_error_mv, early_read_drift_mv, wake_col_us, early_drift_over_col | power-up from a cold supply, with supply and reference ramped over 1 us; the time until every line, the sink and the tail are within 1 %, a dark HCG read at 400 us against the same read in steady state at the same 20 ns step, and col's own drift in a read 20 us after supply-up |
| standby | standby_ua, standby_ibias_na, wake_us, wake_read_drift_mv, wake_gain_error_pct, standby_rail_margin_v | the lane goes into standby with the reference source left on, the held vbs node is drooped by the leakage that the kit's models give over the longest stated standby of 2 s, and the first reads after en rises are compared with the same reads in steady state at the same step (see Standby) |
| model | gain_agreement_pct, dr_db, and the model's gains, offsets, INL, ranges and noise | a command bench, described under Model below |
| hcg_read | hcg_gain, dcol_a_v, dcol_b_v | the column bench's HCG read alone, stopped after the HCG sample; the model runs it for its comparison |

Power is the column's own supply current (the OTA, the sink's current from the pixel supply) plus 1/160 of the bias block's current, reference included; the column bench prints the two parts apart as column_uw and bias_share_uw. The phase drivers' CV^2 f is left out. The block benches in benches/blocks/ characterise one cell each and are run the same way.

Five planted faults are listed. In signoff/column.toml, tests/faults/ph_ls_pmos_uninverted.patch drives the PMOS of the ph_ls gate with the uninverted phase, in the schematic and in the layout drawn from it, so that LVS still matches; the NMOS half still carries the LCG read, but in the HCG reset the PMOS joins col to the plate reset, so function_typ fails. tests/faults/cs_unit_on_cf_both_views.patch wires one unit of Cs to ota in place of col, in the schematic and in the layout's unit map alike, so that LVS still matches and gain_ratio must fail. It moves the model's HCG gain from 5.99 to 4.59, as runs/model/fault.md records for the first core. tests/faults/vbs_hold_beyond_filter.patch moves the hold switch of the vbs filter to the filter's far side, in the schematic and the layout alike, so that standby drains the filter and the first read after a wake drifts; wake_read_drift must fail. In signoff/sc_net.toml, tests/faults/cs_unit_on_cf_plate.patch marks the same Cs unit as CF in the layout alone, and LVS must fail. In signoff/gr_column.toml, tests/faults/strip_out_off_track.patch draws the out wire past the OTA on the wrong track, so the strip's out port is left open and LVS must fail. The column has no logic, so there is no logic fault.

## Model

The model in model/ predicts both gains, their injection offsets, the nonlinearity of both modes over their whole span, the HCG noise and the dynamic range, from the same netlists and the same corner as the transistors. It is one Python module of equations, model/equations.py (numpy and scipy), each function holding one equation in its docstring. Its command bench `model` runs at every corner of the specification and takes nothing from another bench's run.

At each corner the bench reads the capacitors from the netlist that signoff hands it (`$SIGNOFF_NETLIST`, the strip extracted flat with its wiring, Cser's bottom plate as xnet_cser_b), reads the ADC capacitor from the lane's adc_cap and vclamp from the HCG read bench, values each MIM geometry found there with a small deck at the corner, and runs these decks with the corner's models (`$SIGNOFF_HEADER`):

| deck | what the model takes from it |
|---|---|
| blocks/ota_open_loop.sp | DC gain at out = 1.25, 1.45, 1.70, 1.95 and 2.20 V, short-circuit gm, white noise density and 1/f corner |
| blocks/sc_net_inject.sp | charge left on inn when ph_rst opens, and on out when ph_out opens |
| blocks/sc_net_junction.sp | capacitance at the strip's out with ph_out open, from 1.30 to 2.30 V, which holds the switches' junctions and out's wiring past the OTA |
| blocks/col_sink_dc.sp | the sink's noise at col through the follower, double sampled |
| hcg_read.sp | the transistors' HCG gain and the two column steps it was taken at |

The equations are charge balances. In the HCG read, with E(v) the input that the OTA needs to move its output from vclamp to v (the integral of 1/A(v)), the charge on inn gives

    CF (out - vclamp) = Cs s - q - (Cs + CF + Cp_inn) E(out)

for a column step s and a charge q left on inn. In the LCG read the charge on out, with C_out(v) the ADC capacitor, the wiring and the junctions, gives

    Cser (out - vclamp - r) + integral of C_out(v) from vclamp to out = q

for a column rise r. Cs, CF and Cser each hold their wiring between the same nodes. Both gains are slopes between two column steps, those of the transistors' read at HCG and ten times them at LCG, and each mode's offset is the read of a zero step. The INL comes from A(v) at HCG and from C_out(v) at LCG, and each span ends where the block bench's levels end (out at 2.20 V for the OTA, 2.30 V for the junctions). The noise is an estimate: the OTA's white noise sampled in unity-gain reset and at the end of the amplify phase, its 1/f noise weighted by double sampling 2 us apart, kT/C of the ADC's capacitor and the sink's noise, all referred to col. The dynamic range is the LCG full scale at 10 uV/e- over that HCG noise floor at 160 uV/e-, where the full scale is the ADC's 0.84 V span over the LCG gain, or the LCG span within 0.5 % INL where that is smaller.

From `make model` of 2026-12-22 (runs/model/), on the drawn strip and bias block:

| corner | model HCG gain | transistors' HCG gain | model_gain | model LCG gain | model HCG noise, estimate | dr_db |
|---|---|---|---|---|---|---|
| tt | 5.9922 | 5.9825 | 0.16 % | 0.59811 | 87.8 uVrms | 108.2 |
| ss_hot | 5.9924 | 5.9838 | 0.14 % | 0.59904 | 90.1 uVrms | 107.9 |
| ss_cold | 5.9927 | 5.9841 | 0.14 % | 0.59904 | 81.3 uVrms | 108.8 |
| ff_cold | 5.9917 | 5.9807 | 0.18 % | 0.59699 | 87.5 uVrms | 108.2 |

runs/model/comparison.md sets every figure of the model beside the transistors' recorded figure at the same corner. The LCG gain agrees to about four digits, because the LCG read is a pure charge division of the same capacitors. The noise parts do not compare one to one, because the noise bench's reset and amplify parts each carry the column's noise of their own sample while the model gives it as a part of its own, and the model's sink noise holds the bias block's vbs noise of one column's bench rather than the array's.

## Open items

`signoff/pending` lists what is not met, each with its best figure and the note that records the attempts: the aims of a 6.0 um pitch, of 1.2 us settling at ss_hot and of 1.5 us with the reference 20 % low, of 28 uW, of bias lines settling within 0.2 us of the other columns' step, of row noise and of HCG and LCG streaking within a tenth of the read noise, and of the first read after a wake at ff, 3.6 V and 70 C. It also holds the array's MIM area against the kit's recommended total a chip (MIM.gR), the array's DRC and LVS kept out of CI, the wake bypass's weak conduction through the first read, the first read's absolute drift, which the wake row judges against steady state, and the third review's findings T3 and T4, which concern a strip narrower than the drawn one. The design review and its tests are in doc/design_review.rst, and each design failure met so far has a note in doc/notes/.
