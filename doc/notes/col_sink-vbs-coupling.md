# Streaking through the sink's wiring into vbs

## Failure

The streak bench put the dark column's read at -74.2 uV (HCG) and -731 uV (LCG) input-referred at tt, and -68.5 uV and -681 uV at ss_hot, with the whole strip extracted (`signoff sim signoff/column.toml streak --corner tt --samples 0`, and the same with `--corner ss_hot`). With the sink simulated from its schematic and everything else extracted it was 1.9 uV and -16 uV at tt. We aim for a tenth of the HCG read noise, about 9 uV.

## Cause

vbs is shared by the 160 sinks of the array and filtered by about 0.31 Mohm into 49 pF, so any charge that the bright columns couple into it moves every sink's current at once. The drawn sink ran the vbs rail on metal3 across the middle gate of M1, over both col and tail on metal2, and tail crossed the other two gates of M1 on metal2. The extraction (`signoff extract signoff/col_sink.toml col_sink`) gave 0.18 fF from col to vbs and 0.54 fF from tail to vbs. Note that Magic couples a metal2 edge to any uncovered poly within 8 um (the kit's `sidehalo`), so col and tail also picked up the open gate poly of M1 a few microns away. The HCG figure tracked the col coupling almost exactly (about -0.4 uV per aF), because at HCG the cascode holds tail still.

## Fix

| change | col to vbs (fF) | tail to vbs (fF) | HCG, tt (uV) | LCG, tt (uV) |
| --- | --- | --- | --- | --- |
| as drawn before | 0.183 | 0.541 | -74.2 | -731 |
| vbs rail over the first gate, below tail, with a metal4 step over a vss metal3 patch at col | 0.102 | 0.384 | -41.1 | -422 |
| vss metal1 plates over the gates, vbs on metal4 over the full width on a wide vss metal3 patch | 0.035 | 0.154 | -12.2 | -153 |
| vss metal2 fill between col, tail and the vbs via stack | 0.022 | 0.147 | -6.5 | -100 |

The rail is now metal4 over the full pitch, so the strip labels vbs on metal4. The vss patch of metal3 under it runs from x = 0.15 um to 0.45 um short of the gate's via stack and drops to the sink's first source line. The vss stack to the TopMetal2 rail moved to x = 1.2 um and 0.3 um lower, so that its metal4 clears the rail. The cell keeps its 8.0 by 31.58 um outline, and `signoff run signoff/col_sink.toml --only drc,lvs` and `signoff run signoff/gr_column.toml --only drc,lvs` pass.

With the last layout the streak bench gives -6.5 uV and -100 uV at tt, and -4.4 uV and -88 uV at ss_hot (same commands, whole strip extracted).

## What is left

The HCG figure meets the 9 uV aim. At LCG the read is still about six times the schematic's. The sink's extracted couplings that did not change are col to vcs (2.49 fF) and tail to vcs (2.36 fF), where col and tail cross the cascode's gates and the vcs rail, and 0.15 fF from tail to vbs, which is the drain strips of M1 beside its own gates. Runs with single couplings taken out of the extracted netlist have not been made, so which of these carries the rest is not known yet.

At LCG the bright column's col falls far enough for the cascode to leave saturation, so tail follows col and drives vbs through M1's own gate-drain capacitance. We take this to be the schematic's -16 uV, but no run has isolated it. A local vbs decoupling unit in each sink, or a cascode bias that keeps the cascode saturated over the LCG swing, would cut it. Both are changes to the circuit.
