# First checks of the sink drawn in the strip

The first run of `signoff run signoff/col_sink.toml --only drc,lvs` on the sink cell (layout/col_sink.tcl) found three NMOS in the layout against two in the schematic, with an unmatched net on one strip, and a Metal2 pad under the minimum area (M2.d) on the same strip.

The cascode M2 has eight 5 um fingers, so its nine strips alternate tail, col, tail and end on tail. The tail line along the strip stopped at the seventh strip, so the last strip kept only its via pad and the last finger became a device of its own between col and a floating source. The tail line now runs up to the last strip. DRC and LVS of col_sink pass. The bias item of that run fails because the bias block has no layout yet.
