# Shield between the capacitor stacks of neighbouring strips

The first strip-pitch network drew each unit's TopMetal1 top plate 3.2 um wide and centred, so in the array the top plates of the same capacitor in two neighbouring strips faced each other about 4.8 um apart with nothing between. TopMetal1 is 2 um thick and the stacks are over 500 um tall, so inn coupled 19 fF to each neighbour's inn and out 12 fF to each neighbour's out. In the LCG read out floats as the clamp-and-divide node, and 12 fF to a bright neighbour's out moves a dark column's read by about 0.85 % of that neighbour's swing.

## Fix

The top plates are now one minimum TopMetal1 width (1.64 um), which the kit's generator draws with `ccov` set so that its Vmim column is just as wide. The stack moved 0.2 um left of the pitch's centre (units at x = 3.8 um), which leaves room for one vss shield of TopMetal1, 1.64 um wide, at x = 6.36 to 8.0 um over the whole stack. The plates keep 1.74 um to the shield and the MIM keeps 0.76 um (MIM.e asks 0.6). The shield joins the full-width TopMetal1 bars of both end rows and of both gaps between the blocks, and a TopVia1 ties it to the Metal5 edge line beside every unit. The top vias of inn and out now sit on the plate's own column, and Metal5 carries each net over to its bus.

With one shield per strip, every two abutted strips have exactly one shield between them. The leftmost strip of an array has no neighbour's shield on its left, so the array's end cap must draw a vss TopMetal1 line over the stack's height at x = -1.64 to 0 um of that strip.

Two abutment errors of the tile were fixed at the same time. The vias on the vss edge lines moved from 0.2 um to 0.25 um inside the edge (V1.b, V2.b, V3.b across the boundary), and the vss and vdd rails of TopMetal2 moved 0.6 um up, to 2.02 um above the OTA's vdd rail (TM2.b).

## Coupling

Coupling from the neighbours into the middle strip of the extracted tile (`signoff extract signoff/gr_column.toml gr_column_tile`, then `python3 -m measure.coupling build/extracted/gr_column_tile.spice`), before and after:

| into the middle strip's | from the neighbours' col | out | Cser plates (cser_b) | inn | ota |
| --- | --- | --- | --- | --- | --- |
| inn, before | 0.83 fF | 0.15 fF | 0 | 19.0 fF | 0.13 fF |
| inn, after | 0 | 0.15 fF | 0 | 0.08 fF | 0 |
| out, before | 0 | 12.2 fF | 0.58 fF | 0.15 fF | 0.02 fF |
| out, after | 0 | 1.02 fF | 0 | 0.15 fF | 0.02 fF |

inn now takes 0.15 fF from the neighbours' col, out and Cser plates together, against an aim of 0.5 fF. The 0.15 fF from out and the 0.02 fF from ota hardly changed, so they are not between the top plates.

## Out bus

The out bus ran 175 um down past the lower half of Cs between two vss lines of Metal3, and carried most of the 62 fF from out to vss. The vss line between out and cser_b is gone, and out is now a 0.2 um bus at x = 6.5 um, 1.0 um from the edge line. What it lost to vss it partly gains to cser_b, which is Cser's own bottom plate, so that part only adds to Cser. Opening the Metal4 plane over the bus was tried and took off only 1 fF more, so the plane stays whole.

## Cost in capacitance

From the same extractions, the middle strip of the tile and sc_net extracted alone (`signoff extract signoff/sc_net.toml sc_net`):

| net | tile, before | tile, after | sc_net alone, before | sc_net alone, after |
| --- | --- | --- | --- | --- |
| inn, total | 173.1 fF | 175.3 fF | 141.1 fF | 143.3 fF |
| inn to vss | 124.1 fF | 152.5 fF | 120.0 fF | 128.4 fF |
| inn to col | 16.4 fF | 11.2 fF | 16.4 fF | 11.2 fF |
| out, total | 89.5 fF | 78.1 fF | 77.9 fF | 66.6 fF |
| out to vss | 56.2 fF | 52.2 fF | 62.2 fF | 46.6 fF |
| out to cser_b | 11.4 fF | 15.7 fF | 11.4 fF | 15.7 fF |

inn gains about 2 fF in total, because the coupling it had to the neighbours now goes to the shield and the narrower plates face less of col. On out (sc_net alone) the shield added 5.8 fF to vss, and the bus change with the shorter trim then took 21.4 fF off it, of which 8.0 fF went over to cser_b.

## Trim

Less load on out raised the LCG gain, so the trim MIM was shortened from 3.6 by 15.1 um to 3.6 by 11.96 um (about 1.3 units, `trim_l` and CSERT). The sc_net cell is now 554.40 um tall and the strip 661.47 um. With `make layout netlist` and `signoff sim signoff/gr_column.toml column --samples 0 -j 2` (strip extracted flat with its wiring, no mismatch):

| corner | LCG gain, before | gain ratio, before | LCG gain, after | gain ratio, after |
| --- | --- | --- | --- | --- |
| tt | 0.59524 | 10.048 | 0.59812 | 10.000 |
| ss_hot | 0.59770 | 10.008 | 0.59994 | 9.971 |
| ss_cold | 0.59770 | 10.009 | 0.59994 | 9.973 |
| ff_cold | 0.59227 | 10.095 | 0.59593 | 10.034 |

The spread of the LCG gain over the corners fell from 0.92 % to 0.67 %, because less of the divider is wiring that does not follow the MIM's cap corner. The network alone (`signoff run signoff/sc_net.toml`, SIGNOFF PASS) gives 0.59974 (ff_cold) to 0.60313 (ss_cold), where it gave 0.59598 to 0.60081. In `signoff/column.toml`, which takes sc_net extracted alone without the strip's wiring past the OTA, the ratio at tt is 9.952 (`signoff sim signoff/column.toml column --corner tt --samples 0`).

The buses were redrawn later (doc/notes/sc_net-strip-bus-load.md): the shield is now tied down through the TopMetal1 bars of the end rows and the two gaps only, and the trim became 5.48 um long.
