# Coupling from the TopMetal2 feeds onto inn

The first drawn network lost 0.66% of HCG gain against the schematic. In its extraction (signoff extract, sc_net) inn saw 0.73 fF from out, 0.17 fF from cser_b and 4.14 fF from ota, and the column bench with the extracted network gave an HCG gain of 5.954 and a gain ratio of 9.77 at tt (signoff sim, column bench, extracted sc_net).

Two things caused it. The inn feed on TopMetal2 ran 4.35 um from the Cser plates and the out feed the same distance from the inn plates of the lower block, well inside the 8 um side halo of Magic's extraction. The inn side of MPR was also joined to MNR by a metal2 link that ran 4.5 um beside the ota link, 0.68 um away.

We moved both feeds to the outer edge of the dummy columns, put a vss TopMetal2 line between each feed and the plates it passes, tied down to the dummy TopMetal1, and gave the MPR side of inn its own path to the inn drop. inn now sees 0.00 fF from out, 0.02 fF from cser_b and 3.92 fF from ota, of which the four CF units' own plate fringe is about 3.64 fF (0.91 fF per unit, as every Cs unit shows towards col). The column bench gives an HCG gain of 5.985 and a ratio of 9.84 at tt (signoff sim, column bench, extracted sc_net). The shields add about 5 fF from inn to vss.
