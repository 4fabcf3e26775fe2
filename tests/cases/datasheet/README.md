# Stand-in records

A small runs/ tree for the tests of doc/datasheet.py, which copy it and break one record at a time. Every record here is a stand-in of the form that the make targets write. Most figures are made up and come from no simulation. They are round and easy to recognise, and some are chosen so that a test can tell which corner the generator picked (the worst streak at LCG is negative, the worst wake time is at ss_cold, the worst standby current is at ss_hot). runs/layout/sizes.txt holds both line forms that the Magic scripts print.

A few records are taken from real runs, as noted below.

| record | source |
|---|---|
| array/standby.txt | the tt line is the output of `signoff sim signoff/column.toml standby --corner tt --samples 0 -j 1` on the extracted strip and bias block. The ss_hot, ss_cold and ff_cold lines are stand-ins, made up from the tt line with plausible leakage and wake figures, and their row lines are made up to match |
| corners/settle_iref.txt | a copy of the recorded `make corners` run in runs/corners/ |
| layout/gr_array_pins.txt | written by `python3 doc/datasheet.py --pins build/layout/gr_array.lef` after `make layout` |
| layout/gr_array.txt | a copy of the recorded `make array-layout` run in runs/layout/ |

The standby rows in signoff/column.table.md and column.values.csv are made up from the figures of array/standby.txt.
