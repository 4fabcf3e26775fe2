# Cser trimmed from 17 units to 15 and a fraction

With 17 units of Cser the LCG gain came out at 0.6195 at every corner, and the gain ratio at 9.69, just under the 9.7 limit. The estimated wire load on out (20 fF) is far smaller than the plan assumed, so the divider Cser / (Cser + C_adc + Cp_out) sits high.

One unit was taken off Cser and left in the array as a seventh dummy, as the plan foresees for the trim. The column bench now gives an LCG gain of 0.605 and a ratio of 9.90 at tt (signoff sim, column bench, schematic). The trim is to be repeated once the array is extracted, because the extracted load on out decides it.

With the drawn network the extracted load on out is 22 fF to vss and 1.3 fF to other nets, and the plate fringe of the Cser units adds 15 fF from out to cser_b, which acts like a third of a unit more Cser. The column bench gives an LCG gain of 0.608 and a ratio of 9.84 at tt, and 9.83 to 9.85 over the four corners (signoff sim, column bench, extracted sc_net). With 16 units the ratio sat 1.6% low. With 15 units it came to 10.088 to 10.106 over the four corners (LCG gain 0.5921 to 0.5934), 1.06% high at ff_cold, because a whole unit moves the LCG gain by about 2.4%. The sixteenth unit's slot now holds a trim MIM of 3.2 by 3.2 um (about 0.3 unit, CSERT), with its bottom plate filled out to a unit's metal5 and a TopMetal1 cross so that the neighbours' straps land on it as on a full unit. The ratio is now 9.997 to 10.011 over the four corners, with an LCG gain of 0.5977 to 0.5988 (signoff sim of the column bench, extracted ota and sc_net). The trim is a MIM of the same kind as the units, so it follows the cap corners with them. Its perimeter share is larger than a unit's, which moves the ratio by under 0.1% at a cap corner. The slot is the top left one of the Cser block, beside the dummy column, and the block's centroid moves by about 1.2 um from the array's centre, which a gradient of 1% per 100 um turns into 0.01% of Cser.
