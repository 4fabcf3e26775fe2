# Settling of the shared bias lines

Each line of the bias block is held by a diode branch sized for the array's load, estimated in the lane at 159 times one column's gate capacitance at its operating point plus the strip's MIM unit: vbt 18.0 pF (24 uA), vcn 12.8 pF (15 uA), vcp 12.0 pF (15 uA), vcs 22.8 pF (30 uA). The aim is that every line settles within 0.2 us of a full-scale step of the other columns.

## Failure

In the streak bench at tt (`signoff sim signoff/column.toml streak --corner tt --samples 0`, extracted ota, sc_net and bias), the lines settle to 1% of their largest deviation in 0.7 us (vbt) to 2.2 us (vcn). The largest deviations come at the LCG clamp, when ph_rst and ph_ls close in every column at once: vcn moves 299 mV, vcp 24 mV, vcs 22 mV and vclamp 23 mV. The dark run of the same bench shows the same kicks, so they come from the phase edges and not from the bright signal.

## Cause

The streak bench multiplies one column's currents by 158 and sets the lane's estimated load to zero, so its lines carry no MIM decoupling until the strip's cells hold their units. The kick of 159 OTAs entering unity-gain reset at once then lands on the bare gate capacitance.

## Fix

Not done yet. Once ota and col_sink carry their MIM units the bench must be run again. If the kick stays above a few millivolts, vcn needs a stronger branch or more decoupling at the block. The dark reads still move by only 0.1 uV (HCG) and 5.8 uV (LCG) referred to col, because both kicks settle long before the sampling instants.
