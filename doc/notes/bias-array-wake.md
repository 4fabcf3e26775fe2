# Wake time of the shared bias and the first read

The bias block drives the lines of 160 columns, so each line has a branch of its own (15 to 30 uA) and wakes within about 2.6 us of supply-up. The exception is vbs. Its filter (RF, about 0.3 Mohm of rhigh, on CF, 36 MIMs of 30 by 30 um, and the sinks' gates) has a time constant near 20 us, chosen for row noise, and the sink current follows vbs steeply because the sink sits near weak inversion. The array is therefore read from a stated wake time of 400 us after supply-up.

## Wake bench

The wake bench ramps the supply and the reference current over 1 us and takes one dark HCG read at the stated wake time. It prints `wake_us`, the time from supply-up until every bias line, the sink current and the OTA current are within 1% of their level just before that read. It prints `wake_read_drift_mv`, the change of out across the HCG conversion window of that read, and `steady_read_drift_mv`, the same read started from the operating point. `early_read_drift_mv` is the same read 20 us after supply-up.

| corner | wake_us | first read at 400 us | steady state | difference | read at 20 us |
| --- | --- | --- | --- | --- | --- |
| tt | 154 us | 0.037 mV | 0.042 mV | -0.005 mV | 1526 mV |
| ss_hot | 185 us | 0.037 mV | 0.002 mV | 0.035 mV | 970 mV |
| ss_cold | 221 us | 0.035 mV | 0.030 mV | 0.005 mV | 40 mV |

The figures come from `signoff sim signoff/column.toml wake --corner CORNER --samples 0` with ota, sc_net and bias extracted and col_sink from its schematic. The slowest signal is the sink current at every corner. At 400 us the first read moves by at most 0.035 mV more than in steady state, which is 6 uV referred to col. These figures are of the bias block before standby, and the first read was then run at a 100 ns step (see Time step below).

## Failure

A dark HCG line read 20 us after supply-up drifted by 1.5 V at tt, because vbs was still about two time constants short of its level. The column line follows the sink current through the pixel follower, and the HCG read amplifies that drift by six.

## Fix

The first line is read at the stated wake time of 400 us, which the datasheet must give. A start-up path that bypasses RF until vbs is near its level was considered and not built, because a path that stays slightly on in steady state would short RF and bring back the row noise that the filter removes. The filter corner cannot move back up for the same reason.

## Drift of the first read, traced

The earlier column, with a bias of its own, drifted by +2.17 mV across the first HCG read at ss_cold, 20 us after supply-up, and the OTA's supply current took 32 to 48 us to settle while vbt was settled within 2 us. That pointed at a slow node inside the column, but the cause is the vbs filter. The column waits on vbs, because the sink's current follows it. When the sink turns on, col falls, and in the HCG reset it pushes charge through Cs into the OTA, whose supply current then settles with col. In the amplify phase the same fall of col reaches out with the HCG gain of -6.

The wake bench now confirms this on the shared bias. It prints col's own drift across the window of the read 20 us after supply-up, and the ratio of out's drift to it (early_drift_over_col), and the time at which col comes within 1 mV of its level (wake_col_us). With the bias block as it was before standby (`signoff sim signoff/column.toml wake --corner tt --samples 0`, strip and bias extracted), col drifted -255.3 mV across the early read and out by -5.976 times that, and col came within 1 mV at 155.4 us, with the sink current at 154.1 us and vbs at 107 us. At 30 us after supply-up, where col fell fastest (34 mV/us), the column's supply current was 61 nA above its final value, against the 41 nA that Cs alone passes at that slope.

With the standby bias block, whose wake bypass recharges the vbs filter in its first microseconds (bias-standby.md), the same bench (`make array`, runs/array/wake.txt) gives wake_us of 13.1 to 28.7 us over the four corners instead of 115 to 221 us. The read 20 us after supply-up still drifts by 0.65 to 2.48 mV, and by -6.03 to -6.46 times col's own drift at every corner, so it is the column's settling that moves it.

## Time step

The first read and the steady-state read were run with maximum steps of 100 ns and 20 ns, and the recorded difference of 0.033 mV at tt came from the step. Every run of the bench now takes 20 ns, and at tt the difference is -0.00007 mV (runs/array/wake.txt).
