# Wake time of the shared bias and the first read

The bias block now drives the lines of 160 columns, so each line has a branch of its own (15 to 31 uA) and wakes within about 2.5 us of supply-up. The exception is vbs. Its filter (RF, about 0.3 Mohm of rhigh, on CF, 36 MIMs of 30 by 30 um, and the sinks' gates) has a time constant near 20 us, chosen for row noise, and the sink current follows vbs.

## Failure

The wake bench reads a dark HCG line 20 us after a 1 us supply ramp. At tt `out` moves by 1.36 V across the HCG conversion window, and the sink current is within 1% of its final value only 157 us after supply-up (`signoff sim signoff/column.toml wake --corner tt --samples 0`, extracted ota, sc_net and bias, col_sink schematic).

## Cause

At 20 us vbs is about two time constants short of its level, so the sink current still rises through the read. The column line follows the sink current through the follower, and the HCG read amplifies that drift by six.

## Fix

Not fixed yet. Either the first line is read after the wake time, which the datasheet must then state, or the filter gets a start-up path that bypasses RF until vbs is close to its level. The filter corner cannot move back up, because the resistor's noise in the double-sampling band grows as the corner rises.
