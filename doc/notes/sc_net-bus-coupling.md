# Column coupling of the network's plate buses

## Failure

With the network drawn and extracted, hcg_settle at ss_hot went from 1.240 us on the schematic to 1.331 us (`signoff run signoff/column.toml`, extracted ota and sc_net). With only the OTA extracted it was 1.204 us, so the network's wiring cost about 0.13 us.

## Cause

The metal4 buses that feed the bottom plates ran under the middle columns of the array, each under the plates of other nets. The col bus passed under ten units of CF and Cser, and the ota and cser_b buses under fifteen units of Cs, about 1 fF for each crossing. This gave 13.2 fF from col to ota and 11.9 fF from col to cser_b. In the HCG read both ota and the floating cser_b swing six times the column step against col, so the column line sees these couplings about seven times over. Runs of the settle bench with single couplings taken out of a copy of the extracted netlist (through the `extracted` key of a scratch configuration in build/) put the two Miller couplings at 65 ns, the wiring of inn to vss at 11 ns, that of ota at 10 ns and that of col at 6 ns.

## Fix

The buses now run under the dummy columns, col on the right and ota and cser_b on the left, and each reaches its own plates by a short stub at its via rows. The ota bus is on metal3 so that the cser_b stub on metal4 can cross it. The couplings fell to 6.2 fF from col to ota, most of it the fringe between the CF and Cs plates that share rows, and 1.3 fF from col to cser_b. The col wiring to vss grew from 41 to 59 fF. hcg_settle at ss_hot is now 1.300 us (`signoff sim signoff/column.toml settle --corner ss_hot`, extracted ota and sc_net), still above the 1.2 us that we aimed at. The rest of the gap is the circuit's own, as the settling note explains.
