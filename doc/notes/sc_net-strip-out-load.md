# Cser trim of the strip-pitch network

With the network redrawn one pitch wide and a trim of 3.6 by 3.0 um (about a third of a unit, as in the wide array), the LCG gain came out at 0.5794 and the gain ratio at 10.33, above the 10.3 limit (`signoff sim signoff/column.toml column --corner tt --samples 0`, extracted sc_net, HCG gain 5.987).

The cause is the load on out. Cser sits in the middle of the stack so that it shares the centroid of Cs and CF, and out has to run about 175 um down past the lower half of Cs to reach the switch rows. That bus is on metal3 under the vss plane of metal4, with vss lines beside it, so it does not couple to col or inn, but it carries about 62 fF to vss where the wide array had 23 fF. The Cser plates add 11 fF from out to cser_b.

The trim was lengthened to 3.6 by 15.1 um (about 1.6 units, CSERT in the schematic, `trim_l` in layout/sc_net.tcl). The column bench now gives an LCG gain of 0.59863 and a ratio of 10.0006 at tt with the extracted sc_net. Around this point 0.3 um of trim length moves the LCG gain by 0.077 %, so about 1.4 fF more on out moves the ratio by 0.1 %.

The wiring on out does not follow the MIM's cap corner, so the network's own LCG gain now spreads from 0.5960 (ff_cold) to 0.6008 (ss_hot and ss_cold), against 0.5977 to 0.5988 for the wide array (`signoff run signoff/sc_net.toml`). That is 0.8 % of the 5 % allowed.
