# Stand-in records

A small runs/ tree for the tests of doc/datasheet.py, which copy it and break one record at a time. Every record here is a stand-in of the form that the make targets write, with made-up figures that come from no simulation. The figures are round and easy to recognise, and some are chosen so that a test can tell which corner the generator picked (the worst streak at LCG is negative, the worst wake time is at ss_cold). runs/layout/sizes.txt holds both line forms that the Magic scripts print.
