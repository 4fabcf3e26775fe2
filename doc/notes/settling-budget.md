# HCG settling at ss_hot and the power it costs

## Margin

hcg_settle was 1.25 us at ss_hot against the 1.5 us limit, and the column line's own settling took most of it. Extraction will add capacitance on inn and ota, so we wanted about 1.15 us on the schematic. The column power at tt was 32.1 uW and was to stay at or below 32 uW.

## The budget, measured

We copied the settle deck of `signoff sim signoff/column.toml settle --corner ss_hot` into build/ and reran it with one change at a time. The column is at 2.8 pF (1.5 pF of line and 1.2 pF of Cs on the virtual ground).

| part | plan | measured at ss_hot |
| --- | --- | --- |
| column slew, 0.14 V at the sink current | 0.13 us | not reached, the follower never turns off (its current only falls to 0.7 uA) |
| column pole, follower and row select | 110 ns | 105 ns, with the OTA replaced by an ideal amplifier (0.79 us to 0.1%) |
| OTA slew | up to 0.2 us | not reached, the pair is at most half steered (inn dips 42 mV) |
| OTA closed-loop tau | 135 ns or less | 77 ns (amplify loop crossing 2.07 MHz) |
| mirror doublet | above 5 times the loop bandwidth | 19 MHz before, 57 MHz now, and moving it changed settling by 10 ns |

The step is settled in the linear regime. A step of one tenth of full scale settles in the same 1.25 us. The plan added the two poles as if they were in series, but they are coupled. Through CF the OTA holds inn like a resistor of C_L / (gm CF), about 44 kohm, so the column, Cs and inn form an RC ladder. Its slow time constant is close to the sum of the two, and the late tail of the column measured 165 ns. Both parts scale with current, so the sensitivities below are what counts.

| change at ss_hot | OTA sizes | hcg_settle |
| --- | --- | --- |
| none | old | 1.247 us |
| none | new | 1.247 us |
| OTA tail 5.5 uA | old | 1.203 us |
| sink 3.5 uA | old | 1.203 us |
| sink 4.0 uA | new | 1.171 us |
| sink 2.5 uA, OTA tail 5.5 uA | old | 1.265 us |
| sink 3.5 uA, OTA tail 4.5 uA | old | 1.257 us |
| vcs held by a 16 pF capacitor | new | 1.223 us |
| vcs decoupled with 0.6 pF | old | 1.259 us |

The old OTA sizes are those before the mirror and cascode change made for the reset phase margin, which left this figure where it was.

The split of current between the sink and the tail is already at its best, and each microampere of either is worth about 85 ns. Reaching 1.15 us would need about 1 uA more, or 3.3 uW at tt. The vcs node dips 4.5 mV when the column steps, through the gate-drain capacitance of the sink cascode. Because the sink's bottom device works 30 mV from saturation, the dip costs about 4 nA of sink current for half a microsecond, which is the 24 ns between the plain and the ideal vcs. A larger decoupling capacitor only stretches that recovery.

## Change

We moved current into the column, because the sink is ours to size and a change to the OTA tail would touch a cell that is being drawn. The replica branch that sets vcn now runs at half its current (MINR 10u/0.5u to 5u/0.5u, MCNF 2.5u/2u to 1.25u/2u, MTR 2u/4.7u to 2u/7u), which saves 0.15 uA and leaves vcn within 3 mV of where it was. The sink's bottom device M1 went from 6.44u/2u to 6.64u/2u, so the sink carries 3.1 uA at tt.

| figure | before | after |
| --- | --- | --- |
| hcg_settle at ss_hot | 1.248 us | 1.240 us |
| hcg_settle at tt | | 1.004 us |
| power_uw at tt | 32.14 uW | 31.96 uW |
| bias tree current at tt, reference excluded | 0.76 uA | 0.62 uA |

The figures come from `signoff sim` of the settle, column and bias_dc benches on the schematic, with the OTA already at its new mirror and cascode sizes in both columns. The aim of 1.15 us is not met. Either the column power goes up by about 3.3 uW (a sixth finger in the tail M9, 6 uA, gave 1.156 us at 35.2 uW with the netlist edited by hand), or the margin to the 1.5 us limit stays near 0.26 us before extraction.

## On the extracted core

With ota and sc_net extracted, hcg_settle at ss_hot first came to 1.331 us. Moving the network's plate buses under the dummy columns brought it to 1.300 us (doc/notes/sc_net-bus-coupling.md). The same bench with both cells as bare schematics gives 1.207 us (runs/schematic/), so even a layout without any wiring would not reach the aim of 1.2 us at ss_hot. Three attempts are recorded:

| attempt | hcg_settle at ss_hot | power at tt | kept |
| --- | --- | --- | --- |
| current from the vcn replica into the sink (schematic) | 1.240 us | 31.96 uW | yes |
| a sixth finger in the tail M9, 6 uA (schematic, netlist edited by hand) | 1.156 us | 35.2 uW | no, over 32 uW |
| plate buses under the dummy columns (extracted) | 1.300 us | 31.97 uW | yes |

The row itself (1.5 us) is met with 0.2 us to spare. Reaching 1.2 us on the extracted core needs about 1.2 uA more in the sink or the tail, or about 4 uW at tt.
