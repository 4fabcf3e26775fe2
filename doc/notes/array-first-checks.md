# First checks of the whole array

The first `signoff run runs/layout/gr_array.toml --only drc,lvs` on the array (layout/gr_array.tcl) failed LVS and two DRC rules.

| check | cause | fix |
|---|---|---|
| LVS: no rhigh in the layout, vbs and the bias block's vbd unmatched | the script read bias.gds into Magic as an editable cell, and Magic wrote it back without the EXTBlock and nSD marks that its rhigh needs | bias.gds is read with `gds readonly true`, so it goes out as it came in |
| M4.d (minimum Metal4 area) at the vdd and vss stacks | the kit's via cell leaves a Metal4 pad of 0.2 by 0.29 um | a 0.6 um square of Metal4 at each stack |
| MIM.gR (at most 174800 um2 of MIM a chip, recommended) | the array holds 292915 um2 of MIM: about 1630 um2 a strip (Cs, CF, Cser and its trim, two dummies and three decoupling units) and 32400 um2 in the bias block's vbs filter | open; the ADC's 10 units a column would add about 53000 um2 more on the chip |

With the first two fixed, LVS of the array matches (451 s) and DRC fails on MIM.gR alone. MIM.gR is one of the kit's recommended rules, so meeting it is a question for the specification's owner: 160 strips and the bias block fit under the figure only with about 45 % less MIM in each strip, before the ADC's units are counted, and the unit count is what sets the ratios and the kT/C.
