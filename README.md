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

The figures below come from the run `signoff run signoff/column.toml` of 2026-12-22 at the commit that added the model, with ota and sc_net simulated from their drawn layout, extracted by Magic (capacitance only, coupling included), and col_sink and bias as schematics with estimated wire loads. signoff's own tables label these rows "on the schematic" because two of the four cells are schematics, while its note lists which ones. Each figure is the worst over the corners that its row names (tt 3.3 V 27 C, ss_hot 3.0 V 70 C, ss_cold 3.0 V 0 C, ff_cold 3.6 V 0 C). The noise figures are estimates from `.noise` plus sampled kT/C, because ngspice has no periodic noise analysis. model_gain and dynamic_range come from the model, whose parameters are simulated on the same netlists at the same corner.

| Row | Limit | Worst, extracted ota and sc_net | Where |
|---|---|---|---|
| gain error at typical (function_typ) | at most 2 % | 0.33 % | tt |
| gain error (function) | at most 5 % | 0.38 % | ff_cold |
| HCG over LCG gain (gain_ratio) | 9.7 to 10.3 | 9.989 (9.989 to 10.003 over the corners) | ss_hot |
| HCG input-referred noise, estimate (hcg_noise) | at most 250 uVrms | 98.9 uVrms | ss_hot |
| LCG input span (lcg_range) | at least 1.3 V | 1.79 V | ss, 3.0 V, 0 C |
| LCG INL over 1.32 V (lcg_inl) | at most 0.5 % FS | 0.0005 % FS | ff, 3.0 V, 0 C |
| HCG input span (hcg_range) | at least 0.14 V | 0.232 V | ss_hot |
| HCG INL over 0.145 V (hcg_inl) | at most 0.5 % FS | 0.0048 % FS | ff_cold |
| HCG output step (hcg_step) | at least 0.84 V | 0.850 V | ss_cold |
| HCG settling to 0.1 % (hcg_settle) | at most 1.5 us | 1.30 us | ss_hot |
| HCG offset sigma, 30 samples (hcg_offset) | at most 3 mV | 1.55 mV | tt |
| column power (power) | at most 40 uW | 32.0 uW | tt |
| phase margin, HCG amplify (pm_amplify) | at least 60 deg | 100.3 deg | ff_cold |
| phase margin, lightest unity-gain reset (pm_reset) | at least 60 deg | 74.5 deg | ff_cold |
| model HCG gain against transistors (model_gain) | at most 0.5 % | 0.14 % (model 5.987, transistors 5.978) | ff_cold |
| HCG noise at typical, estimate (hcg_noise_typ, stretch) | at most 200 uVrms | 97.5 uVrms | tt |
| dynamic range from the model (dynamic_range, stretch) | at least 100 dB | 107.4 dB | tt |
| OTA saturation margin (ota_headroom, own row) | at least 0.1 V | 0.135 V (M8 at out = 2.20 V) | ss_cold |
| gain ratio in each of 30 mismatch samples (gain_ratio_mismatch, own row) | 9.7 to 10.3 | 9.947 to 10.010 | tt |
| Cser plate below vdd in overload (overload_plate, own row) | at least 0.3 V | 1.14 V | ff_cold |
| Cser plate above vss in overload (overload_plate_low, own row) | at least -0.3 V | -0.002 V | ff_cold |
| LCG read after overload (overload_lcg, own row) | at most 1 % | 0.0004 % | ss_hot |

The two drawn cells have one locked row each, judged on the extracted cell alone by `signoff run signoff/ota.toml` and `signoff run signoff/sc_net.toml` (same day, both SIGNOFF PASS with zero DRC errors and an LVS match):

| Row | Limit | Worst, extracted | Where |
|---|---|---|---|
| OTA in unity gain at the lightest load (ota_stability) | at least 60 deg | 78.6 deg | ff_cold |
| LCG clamp-and-divide gain of the network (sc_net_function) | 0.57 to 0.63 | 0.5977 | ff_cold |

At typical the HCG gain is 5.980 and the LCG gain 0.5983, from the slope between two signal levels. The offset sigma over the 300 samples of `make mc` is in runs/mc/. The pixel follower's own noise is printed apart as pixel_noise_uv. The kit's MIM model has no voltage coefficient, so the INL figures hold only the nonlinearity of the switches, the OTA and the sink. The spans are the largest column steps over which the INL stays within 0.5 % of the span, found by sweeping past the required span until the INL fails or a rail is reached. doc/notes/schematic-against-extracted.md compares every row with the schematic and says what moved it.

## Layout

![core](doc/core.png)

`make layout` runs one Magic script, layout/core.tcl, which draws ota and sc_net with the kit's device generators and places them as the core, the network above the OTA. The core's width is the column pitch. GDS goes to build/layout/ and is never committed, and the picture above is written by layout/picture.py from that GDS.

| cell | width | height | area |
|---|---|---|---|
| ota | 19.48 um | 40.11 um | 781 um2 |
| sc_net | 29.60 um | 203.09 um | 6011 um2 |
| core, column pitch 29.60 um | 29.60 um | 244.66 um | 7242 um2 |

The OTA's input pair is 16 fingers of 10u/0.5u in ABBA order with a dummy at each end, so both halves share one centroid, and the tail, d1 and d2 each have a bus of their own. The NMOS and PMOS cascodes and the mirror are drawn as mirrored pairs, inn is 4 um long beside a vss shield, and out leaves on the far side. The network's array is 4 columns by 24 rows of units, the two middle columns active inside a ring of dummies. Cs and CF sit in two point-symmetric blocks with CF in their middle rows, and Cser between them, so the three capacitors share the array's centre. Cser is 15 units and a trim MIM of 3.2 by 3.2 um in the slot of the sixteenth, which puts the gain ratio at 10.00 with the extracted load on out. inn and out reach the switches on TopMetal2 over the dummy columns, each with a vss line between it and the plates it passes, and the plate buses run under the dummy columns so that col does not couple to ota or cser_b.

From the extraction (`make pex`, build/extracted/), inn carries 56 fF of wiring to vss and the quiet OTA nodes and 3.9 fF to ota, most of it the CF units' own plate fringe, which scales CF and Cs alike. out couples 0.00 fF to inn. out carries 23 fF to vss, and the Cser plates' fringe adds 16 fF from out to cser_b. The wiring between the two cells in the core is not drawn yet. gr_column joins them as nets, so that wire is not in the simulations. The OTA's inn port sits at its lower left edge and the network's at the left end of its switch row, about 40 um apart, so that wire would add a few fF to inn and must run beside a vss shield.

## Getting started

The project needs xschem, ngspice 45 with OSDI, Magic, netgen and KLayout, the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), Python 3 with numpy, scipy and pytest (`requirements.txt`), and the sign-off command `signoff`, which checks DRC and LVS of the drawn cells, runs every bench at every corner on the extracted netlists and judges the figures against the specification. Only a last line of SIGNOFF PASS is signed off. All three configurations (column, ota and sc_net) end SIGNOFF PASS.

```
make typ     # whole column at 3.3 V and 27 C: both outputs, both gains, the ratio and the power
make test    # tests of the measurement code and of the model
```

`make typ` builds the netlists and the layout first, and draws col and out of both lanes against time, with the phases, into build/typ.png. The datasheet, doc/datasheet.md, is generated by `make datasheet` from the recorded runs and holds the pin table, the timing, every row with its source and the main curves. Other targets:

| target | what it does |
|---|---|
| `make netlist` | netlists the four xschem cells into build/netlist/ |
| `make layout` | draws ota, sc_net and the core into build/layout/, prints their sizes and writes doc/core.png |
| `make pex` | matches both drawn cells against their schematics and writes their extracted netlists to build/extracted/ |
| `make signoff` | `signoff run` on every configuration in signoff/: DRC, LVS, every row at every corner and the planted faults, with each configuration's tables and verdict recorded in runs/signoff/ |
| `make corners` | every bench at every corner, recorded in runs/corners/, and the crossings of the ranges, recorded in runs/crossings/ |
| `make schematic` | every bench at every corner with ota and sc_net as schematics, recorded in runs/schematic/ |
| `make mc` | the offset bench over 300 fixed-seed mismatch samples, recorded in runs/mc/ |
| `make curves` | only the benches that the datasheet plots, at their corners, recorded in runs/curves/ |
| `make datasheet` | writes doc/datasheet.md and its plots from the records in runs/ |
| `make model` | the model at every corner, recorded in runs/model/ with its curves at tt and its figures beside the transistors' records |
| `make model-fault` | the model at tt with and without the planted Cs-on-CF fault, recorded in runs/model/fault.md |

One bench at one corner is run with `signoff sim signoff/column.toml BENCH --corner tt`, and with `--schematic` it takes the schematic of every cell. Its deck, log and waveforms land in build/signoff/column.sim.BENCH/.

## Blocks

The four blocks are xschem leaf cells in xschem/, each device with the reason for its size beside it. `gr_column` in spice/gr_column.spice is hand-written SPICE that wires them and holds no device of its own. ota and sc_net are drawn and have no estimated wire loads, because their extracted netlists replace them. col_sink and bias stay schematics and keep theirs.

| cell | content | ports |
|---|---|---|
| col_sink | low-voltage cascode NMOS sink, 3.1 uA | col vbs vcs vss |
| ota | telescopic cascode, NMOS input pair 80u/0.5u, cascoded PMOS mirror load | inp inn out vbt vcn vcp vdd vss |
| sc_net | transmission gates for ph_rst, ph_out and ph_ls with their inverters, plate reset of Cser, Cs 24, CF 4 and Cser 15 units with a 0.3-unit trim, and dummies | col inn ota out ph_rst ph_out ph_ls vdd vss |
| bias | mirror tree from ibias, with a replica of the OTA input branch so that vcn follows vclamp, and a filtered vbs | ibias vclamp vbt vcn vcp vbs vcs vdd vss |

| gr_column port | level | use |
|---|---|---|
| vdd, vss | 3.0 to 3.6 V, 0 V | one analog supply |
| col | 0.35 V to vdd - 1.3 V | pixel column line, loaded by col_sink |
| out | vclamp to vclamp + 0.84 V | ADC sampling capacitor, 10 units of the array's MIM |
| vclamp | 1.30 V | OTA reference and clamp level |
| ibias | 1.0 uA into the pin | reference current of the bias tree |
| ph_rst, ph_out, ph_ls | vss or vdd | switch phases, high closes the switch |

The ADC's capacitor must be 10 units of the same cap_cmim as the array, because the LCG gain is the ratio Cser / (Cser + C_adc + Cp_out) and only then do the cap corners cancel. The bias tree is a plain mirror from the bench current and is not self-biased, so it needs no start-up circuit.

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

The benches in benches/ are plain ngspice decks. A pixel bench model (an sg13_hv_nmos follower of W/L 1.0/0.5 um with row select, on 500 ohm and 1.5 pF of column line) drives the column, phases come through 2 kohm of kit resistor with 10 ns edges, vclamp through 1 kohm, and `out` is loaded by the 10-unit ADC capacitor. Each deck writes its waveforms with `wrdata`, and `python3 -m measure BENCH` computes the figures from them. That package, in measure/, has its own tests in tests/.

| bench | figures | notes |
|---|---|---|
| column | hcg_gain, lcg_gain, gain_ratio, gain_error_pct, power_uw, hcg_droop_mv, lcg_droop_mv | full sequence with both conversion windows, two lanes at two signal levels; gains are slopes between them, so a fixed injection offset does not count as gain; the ratio is also judged in 30 fixed-seed mismatch samples |
| noise | hcg_noise_uv, pixel_noise_uv | estimate; reset configuration as the charge sampled on inn, Cs (inn - col) + CF (inn - ota) + Cp inn over CF, amplify configuration at out, both weighted for double sampling 2 us apart, plus kT/C of 0.5 pF; the follower is its noiseless output resistance |
| hcg_linearity | range_v, range_stop_v, inl_pct | seven HCG reads over a 0.145 V column span for the INL, and seven more past it to the output's rail for the range |
| lcg_linearity | range_v, range_stop_v, inl_pct, sink_bottom_ua | seven LCG reads over a 1.32 V column span for the INL, and seven more past it to the column's bottom for the range, judged at 3.0 V and 0 C |
| settle | step_v, settle_us | full-scale HCG step through the pixel follower |
| offset | hcg_offset_mv | dark HCG read, 30 fixed-seed mismatch samples |
| stability | pm_amplify_deg, pm_reset_deg | Tian's two injections at the OTA's inverting input, in the HCG amplify configuration and at the lightest unity-gain reset load (LCG read after ph_out opens) |
| overload | plate_max_v, plate_min_v, plate_margin_v, lcg_error_pct | dark or bright LCG line, HCG read at five times full scale, then a full-scale LCG read against the same read after a dark HCG line |
| model | gain_agreement_pct, dr_db, and the model's gains, offsets, INL, ranges and noise | a command bench, described under Model below |
| hcg_read | hcg_gain, dcol_a_v, dcol_b_v | the column bench's HCG read alone, stopped after the HCG sample; the model runs it for its comparison |
| headroom | ota_margin_v, sink_margin_v | smallest Vds - Vdsat of the OTA's devices with out at vclamp, vclamp + 0.84 V and vclamp + 0.90 V, Vds from inner nets and Vdsat from same-size kit replicas in the bench, so that it works on the extracted OTA |

Power counts the vdd current of every block, the sink current (from the pixel supply) and the reference current. The phase drivers' CV^2 f is left out. The block benches in benches/blocks/ characterise one cell each and are run the same way.

Three planted faults are listed. In signoff/column.toml, tests/faults/ph_ls_pmos_uninverted.patch drives the PMOS of the ph_ls gate with the uninverted phase, in the schematic and in the layout drawn from it, so that LVS still matches, and `signoff run` checks that function_typ then fails. tests/faults/cs_unit_on_cf_both_views.patch wires one unit of Cs to ota in place of col, in the schematic and in the layout's unit map alike, so that LVS still matches and gain_ratio must fail (7.66 at worst). It moves the model's HCG gain from 5.99 to 4.59, as runs/model/fault.md records. In signoff/sc_net.toml, tests/faults/cs_unit_on_cf_plate.patch marks the same Cs unit as CF in the layout alone, and LVS must fail. The column has no logic, so there is no logic fault.

## Model

The model in model/ predicts both gains, their injection offsets, the nonlinearity of both modes over their whole span, the HCG noise and the dynamic range, from the same netlists and the same corner as the transistors. It is one Python module of equations, model/equations.py (numpy and scipy), each function holding one equation in its docstring. Its command bench `model` runs at every corner of the specification and takes nothing from another bench's run.

At each corner the bench reads the capacitors from the netlist that signoff hands it (`$SIGNOFF_NETLIST`, with ota and sc_net extracted), values each MIM geometry found there with a small deck at the corner, and runs these decks with the corner's models (`$SIGNOFF_HEADER`):

| deck | what the model takes from it |
|---|---|
| blocks/ota_open_loop.sp | DC gain at out = 1.25, 1.45, 1.70, 1.95 and 2.20 V, short-circuit gm, white noise density and 1/f corner |
| blocks/sc_net_inject.sp | charge left on inn when ph_rst opens, and on out when ph_out opens |
| blocks/sc_net_junction.sp | capacitance at out with ph_out open, from 1.30 to 2.30 V, which holds the switches' junctions |
| blocks/col_sink_dc.sp | the sink's noise at col through the follower, double sampled |
| hcg_read.sp | the transistors' HCG gain and the two column steps it was taken at |

The equations are charge balances. In the HCG read, with E(v) the input that the OTA needs to move its output from vclamp to v (the integral of 1/A(v)), the charge on inn gives

    CF (out - vclamp) = Cs s - q - (Cs + CF + Cp_inn) E(out)

for a column step s and a charge q left on inn. In the LCG read the charge on out, with C_out(v) the ADC capacitor, the wiring and the junctions, gives

    Cser (out - vclamp - r) + integral of C_out(v) from vclamp to out = q

for a column rise r. Cs, CF and Cser each hold their wiring between the same nodes. Both gains are slopes between two column steps, those of the transistors' read at HCG and ten times them at LCG, and each mode's offset is the read of a zero step. The INL comes from A(v) at HCG and from C_out(v) at LCG, and each span ends where the block bench's levels end (out at 2.20 V for the OTA, 2.30 V for the junctions). The noise is an estimate: the OTA's white noise sampled in unity-gain reset and at the end of the amplify phase, its 1/f noise weighted by double sampling 2 us apart, kT/C of the ADC's capacitor and the sink's noise, all referred to col. The dynamic range is the LCG full scale at 10 uV/e- over that HCG noise floor at 160 uV/e-, where the full scale is the ADC's 0.84 V span over the LCG gain, or the LCG span within 0.5 % INL where that is smaller.

From `make model` of 2026-12-22 (runs/model/), extracted ota and sc_net, col_sink and bias schematics:

| corner | model HCG gain | transistors' HCG gain | model_gain | model LCG gain | model HCG noise, estimate | dr_db |
|---|---|---|---|---|---|---|
| tt | 5.9875 | 5.9804 | 0.12 % | 0.59832 | 95.9 uVrms | 107.4 |
| ss_hot | 5.9882 | 5.9818 | 0.11 % | 0.59884 | 95.2 uVrms | 107.5 |
| ss_cold | 5.9884 | 5.9821 | 0.11 % | 0.59884 | 88.5 uVrms | 108.1 |
| ff_cold | 5.9865 | 5.9783 | 0.14 % | 0.59769 | 97.6 uVrms | 107.3 |

runs/model/comparison.md sets every figure of the model beside the transistors' recorded figure at the same corner. The LCG gain agrees to five digits, because the LCG read is a pure charge division of the same capacitors. The HCG noise totals agree within 4 %, but the parts do not compare one to one, because the noise bench's reset and amplify parts each carry the column's noise of their own sample while the model gives it as a part of its own. The model's HCG offset is the systematic injection offset (1.8 mV at tt), which the mismatch run spreads by 1.6 mV sigma.

## Open items

`signoff/pending` lists what is not built or not met, and is empty now that the model and the datasheet are built. The settling aim of 1.2 us at ss_hot on the extracted core is not reached (1.30 us against the 1.5 us limit), because about 1 uA more in the sink or the OTA tail would be needed, and doc/notes/settling-budget.md records the attempts. The design review and its tests are in doc/design_review.rst, and each design failure met so far has a note in doc/notes/.
