# End caps and the strip as the array holds it

Every lane simulated one strip extracted alone, but no strip of the array stands alone. In the tile's extraction the middle strip's out carried 57.5 fF to vss against 40.8 fF alone (104.7 fF against 85.9 fF in all), and its inn 149.4 fF against 143.2 fF. The two outer strips of the tile each miss one neighbour, so their LCG gains differ by about 0.9 %. The gain ratio was trimmed on the strip alone, so in the array it sat near 10.14 at tt.

## What a neighbour gives

We cut the tile's neighbours down layer by layer in Magic and extracted the rest each time (capacitance only). The middle strip's inn takes its extra 6.2 fF from the left neighbour, nearly all of it from that neighbour's TopMetal1 shield at its right edge, which faces Cs and CF's top plates. out takes its extra 16 fF from the right neighbour, and 15.9 fF of it come from a band 0.4 um wide at that neighbour's left edge: its vss line of Metal3 over the capacitor stack, 0.33 um from the strip's out bus of Metal3, with the Metal2 line, the Metal4 plane and the Metal5 line beside it. Nothing deeper in the neighbour matters to within 0.1 fF.

## Caps

Each cap is 2.0 um wide and carries every rail across it, so that the array's rails end in the caps. The left cap draws the TopMetal1 vss shield over the stack at x = -1.64 to 0 of the first strip, with the shield's own extent taken from the strip, and it joins the strip's TopMetal1 bars by abutment. The right cap holds a copy of the strip's own left edge band, 0.4 um wide, over sc_net's height, on Metal2 to TopMetal1 with the vias between them. That band is all vss or rails, so it joins the last strip's vss by abutment. Both caps draw the Metal2 vss edge line over the whole height. Neither holds a device. layout/gr_column_held.tcl draws both caps, `gr_column_held` (one strip between them, the lanes' strip) and `gr_column_tile_held` (the tile between them, whose outer strips are the array's edge strips).

## Result

From `make layout netlist`, `signoff extract signoff/gr_column.toml gr_column gr_column_tile gr_column_held gr_column_tile_held` and `python3 -m measure.coupling` (extracted, capacitance only, trim 10.8 um):

| net | strip alone | between the caps | tile, middle strip | capped tile, left edge | capped tile, right edge |
|---|---|---|---|---|---|
| inn, total | 144.08 fF | 150.13 fF | 150.29 fF | 150.11 fF | 150.30 fF |
| out, total | 86.67 fF | 105.76 fF | 105.60 fF | 105.99 fF | 105.37 fF |

The LCG clamp-and-divide read of the bench lcg_edge (`signoff sim signoff/gr_column.toml lcg_edge`, extracted, all four corners) puts the edge strips beside the caps at -0.058 % to -0.069 % (left) and -0.018 % to -0.022 % (right) of the tile's middle strip, against an aim of 0.2 %, both worst at ff_cold. At tt, without caps, the tile's outer strips read +0.17 % and +1.09 %, the strip between the caps -0.083 % and the strip alone +1.27 %. Every strip of that bench reads the same step, so out's 0.5 fF to each neighbour's out is no load there, which favours the middle strip by about 0.04 %.
