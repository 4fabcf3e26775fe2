# Operating points of the standby bench

The standby bench needs two things from DC: the level of the held vbs node when the array is active, and the leakage of that node in standby, which is tens of femtoamperes. Both come from converged operating points, because the measurement refuses any run whose log shows a fallback to a transient operating point.

## Failure

The first cut of the bench started its wake run from an operating point with both lanes in standby and the held node forced at its drooped level. That operating point never converged. In standby every tail and sink of the column is off, so inn, ota and out float together behind the closed reset switches, and col floats when the row is deselected. Those nodes are set by leakage alone, and dynamic gmin stepping, true gmin stepping and source stepping all failed at every setting tried (default gmin, gmin of 1e-18, rshunt of 1e15 ohm). ngspice then fell back to a transient operating point without an error.

The transient that followed was wrong by far more than the effect under test. Sources that drive only gates (vclamp, fd, row select, the phases) carried 13 to 57 pA, which they do not carry after a converged operating point, and a dark HCG read drifted by 3.4 mV across its conversion window against 0.08 mV in steady state. The drift was the same with vbs held by an ideal source, with a 50 ns standby, with a 5 ns step and with reltol at 1e-5, so it came from the fallback, not from the circuit. A standby lane with rshunt at 1e12 ohm converged, but then the shunts carried about 10 pA of the held node's current, two hundred times the leakage.

## Fix

The wake run now starts from the active operating point, which converges, and enters standby within the transient: en falls at 0.5 us and rises again at 4.5 us. The leakage over the longest stated standby is drawn from each lane's held node by a bench current source between 2.5 and 3.5 us, as the charge that the leakage would take.

The leakage itself is measured on a specimen in the same deck: one bias block held in standby with its own reference mirror, its vbs line and one sink, and its held node forced by a source. Its operating point converges at every corner with gmin at 1e-15 (at a gmin of 1e-18 it failed at ss_cold, and where both converge they agree to four digits; abstol is chosen under Fix below), and it holds every leakage path of the held node, because the other columns load vbs with their gates only. Its capacitance comes from the same source at 1 kHz. The block's own standby current and the current into its reference input are taken from the same specimen, since the lane's block is still settling from the entry at the end of a 4 us standby (3.8 nA against 7 pA at tt).

## Second failure: the planted fault was never judged

With abstol at 1e-16, and later 1e-15 (the held strip failed at ss_cold with 1e-16), the specimen's operating point did not converge in the planted fault that puts the hold switches beyond the filter, at any corner. The measurement refused every fault run, so sign-off found no row of wake_read_drift that went from pass to fail: the fault stood uncaught, and the clean-clone CI run of 5b6aefc failed on it. The fallback's figures were wrong as well: 1.62 pA of leakage at tt against 51 fA from a converged operating point.

## Fix

The specimen's operating point now runs with abstol at 1e-13 and gmin still at 1e-15, since gmin's shunts, not abstol, are what would carry more than the leakage. Operating points of the specimen alone, run by hand on the decks of that CI run (build/signoff/column/spec/standby/CORNER/run.sp with its control section replaced by the op and the ac at 1 kHz):

| corner | leakage, abstol 1e-15 | leakage, abstol 1e-13 | fault, abstol 1e-13 |
| --- | --- | --- | --- |
| tt | 55.2969 fA | 55.2961 fA | 51.03 fA, converged |
| ss_hot | -490.682 fA | -490.682 fA | 415.2 fA, converged |
| ss_cold | -435.823 fA | -435.823 fA | 1.03 fA, converged |
| ff_cold | -215.757 fA | -215.757 fA | 18.06 fA, converged |

With the fault the specimen still fails at abstol 1e-14 and 1e-15 at tt, and converges at 1e-13 and 1e-12 with the same leakage. `signoff sim signoff/column.toml standby --corner tt` on a copy with the fault's patch applied then gives wake_us of 22 us and wake_read_drift of 105 mV (runs/array/standby_fault.txt), where the design gives 5.1 us and 0.0088 mV.
