# CI time

CI aims at 20 minutes on 8 cores. `.ci/run` builds the netlists and layouts, runs the tests and then `signoff run` on every configuration at once; signoff/column.toml holds most of the simulations and is the longest.

## Failure

`.ci/run` took 32 minutes when the standby work began, because one noise run took about 13 minutes a corner. With the standby bench, its planted fault and the lanes on the strip between the end caps it took about 40 minutes in a clean clone here and 3269 s on the landing machine (commit 5b6aefc).

## What was tried, and what it gave

| attempt | effect | run |
| --- | --- | --- |
| noise bench split into noise and row_noise; linearity benches with one lane per level; every configuration started at once | noise from about 13 to 1.5 to 2.5 minutes a corner, linearity from about 9 to 2 to 4.5 minutes a corner | clean-clone runs of 2026-12-23 |
| the standby bench's leakage operating point at abstol 1e-13 (doc/notes/standby-bench-operating-point.md) | the planted fault's runs no longer fall back to a transient operating point; the faults of signoff/column.toml from 1773 s (landing machine, 5b6aefc) to 390 s and 353 s (clean clones here, a43fc9c and 0eb2448) | `.ci/run` in a clean clone: 1902 s for a43fc9c, 1533 s for 0eb2448 |
| KLU in place of Sparse 1.3 for the column bench (`.options klu` in a copy of the deck) | 347.5 s against 47.5 s at tt on an idle machine, with the same figures to four digits; not kept | `signoff sim signoff/column.toml column --corner tt --samples 0`, both decks at once |
| the project's own rows reordered, standby before overload and the mismatch samples last, and the standby fault first | before, in the clean-clone run of 0eb2448, the four standby runs started last, at 850 s of 1065 s, and ran alone at the end with four cores idle; after, the spec runs of signoff/column.toml took 947 s and its faults 398 s | `.ci/run` in a clean clone: 1472 s for aa28301 (sign-off 1346 s), against 1533 s for 0eb2448 |

## Where the time goes

In the clean-clone run of 0eb2448 the whole of `.ci/run` used 146.7 minutes of processor time in 25.5 minutes, so at best, with every core busy, it would take about 18 minutes. signoff/column.toml's own runs are the largest share: the 30 mismatch samples of the column bench (about 50 s each), the two linearity benches (about 4 minutes a corner), noise, overload and standby (about 3 minutes a corner each). None of them is shortened by a gate or a sample count.

## Where it stands

Later runs meet the aim with the same benches and configurations: `.ci/run` took 817 s in a clean clone here for 313938f, 818 s on the landing machine for that commit, and 985 s (92 processor-minutes; signoff/column.toml's spec runs 606 s and faults 291 s) in a clean clone here for 360ee1e. No bench, deck or configuration changed between aa28301 and 313938f (one comment in benches/standby.sp), so the drop from 1472 s is the machine's load during those earlier runs, not a change of the project. 20 minutes is therefore no longer listed in signoff/pending; a run above it on a loaded machine would make it an aim again.
