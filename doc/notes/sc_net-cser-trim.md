# Cser trimmed from 17 to 16 units

With 17 units of Cser the LCG gain came out at 0.6195 at every corner, and the gain ratio at 9.69, just under the 9.7 limit. The estimated wire load on out (20 fF) is far smaller than the plan assumed, so the divider Cser / (Cser + C_adc + Cp_out) sits high.

One unit was taken off Cser and left in the array as a seventh dummy, as the plan foresees for the trim. The column bench now gives an LCG gain of 0.605 and a ratio of 9.90 at tt (signoff sim, column bench, schematic). The trim is to be repeated once the array is extracted, because the extracted load on out decides it.

With the drawn network the extracted load on out is 22 fF to vss and 1.3 fF to other nets, and the plate fringe of the Cser units adds 15 fF from out to cser_b, which acts like a third of a unit more Cser. The column bench gives an LCG gain of 0.608 and a ratio of 9.84 at tt, and 9.83 to 9.85 over the four corners (signoff sim, column bench, extracted sc_net). We kept 16 units, because 15 would leave the Cser block of the two-column array without a centre of symmetry. By the divider formula 15 units would give about 0.593 and a ratio near 10.1, a figure that was not simulated.
