# Cser trim for the strip as the array holds it

The trim had been set on the strip extracted alone, where out carries 40.8 fF to vss. In the array out also faces the next strip's vss lines at its left edge and carries about 19 fF more (doc/notes/array-end-caps.md), which lowers the LCG gain by about 1.3 %. With the lanes switched to the strip between the end caps (`gr_column_held`) and the trim unchanged at 5.48 um, the column bench gave an LCG gain of 0.59015 and a gain ratio of 10.137 at tt, where the strip alone had given 10.000.

Near this point one micrometre of trim moves the LCG gain by about 0.26 %, so `trim_l` in layout/sc_net.tcl and CSERT in xschem/sc_net.sch went from 5.48 um to 10.8 um, about 1.2 units. sc_net grows by 5.32 um to 553.24 um and the strip to 660.31 um, because the trim's slot is as long as the trim.

Column bench, `signoff sim signoff/column.toml column --corner CORNER --samples 0` for the held strip and `signoff sim signoff/gr_column.toml column_alone` for the strip alone, strip extracted flat with its wiring and the bias block extracted:

| corner | alone, trim 5.48 um | held, trim 5.48 um | held, trim 10.8 um | alone, trim 10.8 um |
|---|---|---|---|---|
| tt | 10.000 | 10.137 | 10.001 | 9.868 |
| ss_hot | 9.987 | not run | 9.976 | 9.854 |
| ss_cold | 9.988 | not run | 9.976 | 9.854 |
| ff_cold | 10.015 | not run | 10.030 | 9.883 |

The figures of the strip alone with the old trim are those of runs/corners/column.txt of 2026-12-22. The held strip's ratio now spans 9.976 to 10.030 over the corners, where the strip alone spanned 9.987 to 10.015, because more of out's load is wiring that does not follow the MIM's cap corner. The LCG gain of the held strip is 0.59821 at tt against 0.59825 before on the strip alone. HCG gain and power did not move.
