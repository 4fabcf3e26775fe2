# Wiring load of the network's plate buses

## Failure

With the whole strip extracted, the column settled in 1.478 us at ss_hot against 1.119 us on the schematic, and the unity-gain frequency in the HCG amplify phase fell from 2.79 to 1.50 MHz at tt (`signoff sim signoff/column.toml settle --corner ss_hot --samples 0` and `signoff sim signoff/column.toml stability --corner tt --samples 0`, strip extracted, on the layout before this change). The plate buses were the cause. All five ran on metal3 along the whole stack under a metal4 vss plane, with a vss line 0.4 um beside each, so every bus carried its area and fringe to the plane and a close sidewall to two vss lines. The plane also sat under every bottom plate, about 3.4 fF to vss for each unit.

## Fix

We now shield only inn, and keep the other buses apart by what they carry.

| net | lane along the stack (x, um) | what lies around it |
| --- | --- | --- |
| inn | 1.2 | metal4 vss cover from 0.6 to 2.0 um up to its upper via, the metal3 edge line 0.7 um left and a metal3 vss line 1.1 um right |
| col | 3.8 | its own Cs plates above, a metal4 vss cover only under the CF units and through the middle (Cser) block, metal3 vss lines 1.2 um on each side |
| ota | 6.6 | right of the plates, beside cser_b |
| cser_b | 7.06 | between ota and out |
| out | 7.52 | right of cser_b, up to its via in the lower gap |

ota, cser_b and out swing together in the HCG read (cser_b follows out through Cser, and out is ota while ph_out is on), so their coupling to each other costs the OTA little, and out's coupling to cser_b only adds to Cser. Every bus is 0.2 um wide. The plane, the vss lines between the buses and the right-hand vss lines of metal3 to metal5 are gone. On the right the neighbour's left edge lines stand between our lanes and its inn. The TopMetal1 shield at the right edge is tied down through the TopMetal1 bars of the end rows and of the two gaps rather than beside every unit. The buses leave their places under the switch row for their lanes by metal4 jogs over the bottom dummy. A metal4 bar at the foot of the stack joins the vss rail to the edge lines, which the cell needs when it is checked alone.

The two metal3 vss lines beside col are needed. A first cut without them gave 8.2 fF from col to ota and 9.5 fF from col to cser_b through the sidewalls across the 2.6 um between the lanes, and both couplings act several times over on the column line in the HCG read.

## Result

Capacitance of each bus net to vss in the extracted strip (`make layout netlist`, `signoff extract signoff/gr_column.toml gr_column`, build/extracted/gr_column.spice):

| net | to vss, before | to vss, after | main couplings, after |
| --- | --- | --- | --- |
| inn | 146.9 fF | 120.7 fF | col 11.4 fF (11.2 fF before), ota 2.0 fF |
| col | 281.5 fF | 126.0 fF | ota 5.9 fF (3.3 fF before), cser_b 2.7 fF (0.5 fF before) |
| ota | 153.9 fF | 52.7 fF | cser_b 47.0 fF |
| cser_b | 144.4 fF | 81.0 fF | ota 47.0 fF, out 36.6 fF (15.7 fF before) |
| out | 50.9 fF | 40.8 fF | cser_b 36.6 fF, ota 1.6 fF |

The column with the strip extracted:

| run | before | after |
| --- | --- | --- |
| settle_us at ss_hot (`signoff sim signoff/column.toml settle --corner ss_hot --samples 0`) | 1.478 us | 1.331 us |
| fu_amplify_mhz at tt (`signoff sim signoff/column.toml stability --corner tt --samples 0`) | 1.50 MHz | 1.864 MHz (phase margin 101.5 deg) |
| gain_ratio at tt (`signoff sim signoff/gr_column.toml column --corner tt --samples 0`) | 10.000 | 10.000 (HCG 5.9825, LCG 0.59825) |

Settling is inside the 1.5 us limit but still above the 1.2 us that we aim at. What is left on the buses is mostly inn's cover and sidewalls, the cover under the Cser plates (about 24 fF of cser_b to vss) and col's sidewalls to its two vss lines.

Coupling from the neighbours in the tile is unchanged (`signoff extract signoff/gr_column.toml gr_column_tile`, then `python3 -m measure.coupling build/extracted/gr_column_tile.spice`). inn takes 0.15 fF from the neighbours' col, out and Cser plates together, and out takes 1.02 fF from the neighbours' out.

## Trim

Lifting the plane off the Cser plates and moving out beside cser_b left more of out's load in Cser's own wiring, and the LCG gain rose (ratio 9.84 at tt with the old trim). The trim MIM was shortened from 11.96 to 5.48 um (`trim_l` and CSERT, about 0.6 units), which gives a ratio of 10.000 at tt on the extracted strip, and the network cell is now 547.92 um tall. `signoff run signoff/sc_net.toml` ends SIGNOFF PASS with the planted fault caught, and the network alone gives an LCG gain of 0.6010 to 0.6024 over its four corners. The ratio at the other corners was not simulated.
