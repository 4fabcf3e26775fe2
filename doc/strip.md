# The column strip

The column is drawn as one strip, `gr_column`, so that 160 strips abut into the readout of a 160-column array with no wire between them. The strip is 8.0 um wide, which is the column pitch, and as tall as its cells need. Its three cells are stacked along it and each is exactly one pitch wide:

| order from the top | cell | content |
| --- | --- | --- |
| 1 | col_sink | the cascode sink and its decoupling unit on vcs |
| 2 | sc_net | the capacitor stack (Cs, CF and Cser with its trim, with end dummies), then the switch row |
| 3 | ota | the OTA, with its decoupling units on vcn and vcp |

col enters at the strip's top edge and out leaves at its bottom edge. The bias block is not in the strip. It is drawn as its own cell and placed once at the array's end.

## Rails

Every supply, bias, reference and phase net crosses the strip as a horizontal rail at a fixed height, drawn by the cell that uses it and running over the full pitch, from x = 0 to x = 8.0 um, so that neighbouring strips join it by abutment. Rails are on Metal3 (the bias lines vbt, vcn, vcp and vcs, vclamp and the three phases), on Metal4 (vbs, which crosses col over a vss patch, because every sink shares its filtered line) or on TopMetal2 (vdd and vss). The vdd and vss rails that carry the OTA's and the sink's current are 3.0 um of TopMetal2, fed from both ends of the array, which keeps the drop across 160 columns under 3 mV. Each rail carries a port label at the strip's left edge.

## Edges

Each cell draws a vss line of Metal2 along both side edges, over its full height, from x = 0 to 0.4 um and from 7.6 to 8.0 um. The lines of stacked cells join into one vss spine on each side of the strip, which ties every cell's vss together inside the strip, and in the array the lines of two neighbours merge into one shield between them. No signal wire of the column lies between a side edge and that shield.

The top plates of the capacitor stack are on TopMetal1, which is 1.64 um wide and apart, so no shield fits inside both side edges. Each strip therefore carries one vss TopMetal1 shield at its right edge (x = 6.36 to 8.0 um) over the whole stack, and every pair of abutted strips has exactly one shield between their plates. The leftmost strip of an array gets the same line at its left edge from the array's left end cap (x = -1.64 to 0), and the right end cap holds a copy of a strip's left-edge band of vss metal, so that the outermost strips see the neighbours of a middle strip (doc/notes/array-end-caps.md). The tile's extraction puts 0.15 fF from the neighbours' col, out and Cser plates into inn and 1.0 fF from the neighbours' out into out (runs/layout/tile_coupling.txt).

## Crossings between cells

Nets that pass from one cell to the next meet at the shared edge on the layer and at the x range below, so that stacking the cells joins them.

| edge | net | layer | x (um) |
| --- | --- | --- | --- |
| strip top, col_sink top | col | Metal2 | 3.75 to 4.25 |
| col_sink bottom, sc_net top | col | Metal2 | 3.75 to 4.25 |
| sc_net bottom, ota top | inn | Metal2 | 1.75 to 2.25 |
| sc_net bottom, ota top | vss (shield between inn and ota) | Metal2 | 2.75 to 3.25 |
| sc_net bottom, ota top | ota | Metal2 | 3.75 to 4.25 |
| sc_net bottom, ota top | vdd | Metal2 | 5.0 to 5.5 |
| sc_net bottom, ota top | out | Metal4 | 5.75 to 6.75 |
| ota bottom, strip bottom | out | Metal4 | 5.75 to 6.75 |

out passes the OTA on Metal4. The OTA keeps Metal4 and everything above it clear over x = 5.0 to 8.0 um for its whole height, apart from its rails, and `gr_column` draws the out wire there. The OTA's quiet nodes lie under it, and the Metal2 vss line at the edge stands between it and the next strip.
