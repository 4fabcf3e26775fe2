# Wake time of the shared bias and the first read

The bias block drives the lines of 160 columns, so each line has a branch of its own (15 to 30 uA) and wakes within about 2.6 us of supply-up. The exception is vbs. Its filter (RF, about 0.3 Mohm of rhigh, on CF, 36 MIMs of 30 by 30 um, and the sinks' gates) has a time constant near 20 us, chosen for row noise, and the sink current follows vbs steeply because the sink sits near weak inversion. The array is therefore read from a stated wake time of 400 us after supply-up.

## Wake bench

The wake bench ramps the supply and the reference current over 1 us and takes one dark HCG read at the stated wake time. It prints `wake_us`, the time from supply-up until every bias line, the sink current and the OTA current are within 1% of their level just before that read. It prints `wake_read_drift_mv`, the change of out across the HCG conversion window of that read, and `steady_read_drift_mv`, the same read started from the operating point. `early_read_drift_mv` is the same read 20 us after supply-up.

| corner | wake_us | first read at 400 us | steady state | difference | read at 20 us |
| --- | --- | --- | --- | --- | --- |
| tt | 154 us | 0.037 mV | 0.042 mV | -0.005 mV | 1526 mV |
| ss_hot | 185 us | 0.037 mV | 0.002 mV | 0.035 mV | 970 mV |
| ss_cold | 221 us | 0.035 mV | 0.030 mV | 0.005 mV | 40 mV |

The figures come from `signoff sim signoff/column.toml wake --corner CORNER --samples 0` with ota, sc_net and bias extracted and col_sink from its schematic. The slowest signal is the sink current at every corner. At 400 us the first read moves by at most 0.035 mV more than in steady state, which is 6 uV referred to col.

## Failure

A dark HCG line read 20 us after supply-up drifted by 1.5 V at tt, because vbs was still about two time constants short of its level. The column line follows the sink current through the pixel follower, and the HCG read amplifies that drift by six.

## Fix

The first line is read at the stated wake time of 400 us, which the datasheet must give. A start-up path that bypasses RF until vbs is near its level was considered and not built, because a path that stays slightly on in steady state would short RF and bring back the row noise that the filter removes. The filter corner cannot move back up for the same reason.

## Drift at ss_cold

The earlier column, with a bias of its own, drifted by +2.17 mV across the first HCG read at ss_cold, 20 us after supply-up. Its sink was then within 0.0005% of its current at 20 us (col_sink start-up bench of that cut), so the drift did not come from vbs. In the present bench at ss_cold the OTA current is still 0.38% above its final value at 20 us and is within 1% only after 48 us, while vbt is settled, which points at a slow node inside the column rather than at the bias lines. That cause was not traced to a node here. At the stated wake time the read at ss_cold is within 0.005 mV of its steady state, so it does not reach the first line.
