# Settling of the shared bias lines

Each line of the bias block is held by a diode branch sized for the array's load: vbt 24 uA, vcn 15 uA, vcp 15 uA (read as 16.8 uA by the bias_dc bench at tt), vcs 30 uA. Every column adds one MIM unit of decoupling on vcn, vcp and vcs. The aim is that every line settles within 0.2 us of a full-scale step of the other columns. It is not met, and vcn is the worst line.

## What the streak bench measures

The streak bench reads a dark column while the other 159 columns read full scale, then repeats the run with all columns dark. For each line at the far column, `settle_LINE_us` is the time from the phase edge (ph_rst opening at the HCG reset, ph_rst and ph_ls closing at the LCG clamp) until the line stays within 1% of its largest deviation in that window, never less than 10 uV. The deviation is taken against the line's level at the next sampling instant (t_hs or t_lc), and the figure is the worse of the two windows. `peak_LINE_mv` is the largest deviation. The band is relative, so a smaller kick with the same shape gives the same settling time.

## Failure

At tt the line vcn settles in 2.50 us with a 218 mV peak, and vcp in 2.34 us (`signoff sim signoff/column.toml streak --corner tt --samples 0`, extracted ota, sc_net and bias, col_sink schematic). The kick comes at the LCG clamp, when every OTA enters unity-gain reset at once. Its out falls from about 1.9 V to vclamp, the NMOS cascode sources swing, and Cgs of M3 and M4 lands on vcn. The line then rings through about +230 mV, -125 mV at 0.8 us, and back, so the disturbance lasts as long as the 159 OTAs' own reset transient, near 1 us.

## Attempts

| attempt | vcn settle | vcn peak | streak HCG | streak LCG | cost |
| --- | --- | --- | --- | --- | --- |
| one MIM unit per column on vcn (kept) | 2.50 us | 218 mV | 2.38 uV | -19.1 uV | none |
| 50 pF more at the block's vcn output | 2.86 us | 129 mV | 16.7 uV | 3.2 uV | about 50 um x 1000 um of MIM |
| vcn branch doubled to 30 uA, replica scaled with it | 1.76 us | 211 mV | -1.41 uV | -24.1 uV | 0.62 uW a column |
| both of the above | 2.68 us | 122 mV | 4.65 uV | -13.3 uV | both |

All four rows are streak runs at tt on the extracted bias (the 50 pF stood in the lane deck as a plain capacitor at the block's vcn pin and was removed afterwards). Decoupling lowers the peak but slows the recovery, because the diode's conductance (about 0.35 mS) then works against more capacitance. A stronger branch helps, but doubling it costs 0.62 uW a column and would take the column above 32 uW at tt with the faster sink below. The line cannot settle faster than its own disturbance, so a 0.2 us figure would need an OTA whose cascode sources do not move at the clamp, which is outside the bias block.

## Effect on the reads

The dark reads move by 2.4 uV (HCG) and -19.1 uV (LCG) referred to col at tt and by 4.3 uV and -17.4 uV at ss_hot (`signoff sim signoff/column.toml streak --corner ss_hot --samples 0`). Both kicks are over before the sampling instants, so the streak stays small even though the lines miss the 0.2 us aim.
