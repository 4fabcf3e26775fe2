# OTA output cascode out of saturation at ss_hot

## Failure

At ss_hot the PMOS output cascode M6 had only 83 mV of Vds - Vdsat with out at 2.17 V, and left saturation near 2.25 V, just above the full HCG output. The headroom bench gave ota_margin_v = 0.052 V at out = 2.20 V (set by M6) against the 0.1 V of the ota_headroom row, while the mirror device M8 under it kept 0.27 V.

## Cause

vcp sets both. Raising vcp lifts p2 and gives M6 room, and takes the same amount from M8. The master stack made vdd - vcp = 1.62 V at ss_hot but 1.53 V at ss_cold, because the drop of the triode device MPA grows as the mobility falls and the narrow diode MPB (0.3u/11.5u at 0.15 uA) sits in strong inversion. ss_hot wanted vcp about 0.11 V higher, ss_cold about where it was, so no plain shift of vcp served both.

## Fix

MPB and its copies MPB2 and MPB3 went from 0.3u/11.5u to 1u/11.5u. In weaker inversion their Vsg falls with temperature, and vdd - vcp now moves 64 mV from 0 C to 70 C at ss, against 92 mV before. MPA and its copies went from 0.3u/12u to 0.3u/14u to set the level.

| corner | vdd - vcp before | after |
| --- | --- | --- |
| tt | 1.499 V | 1.395 V |
| ss_hot | 1.617 V | 1.494 V |
| ss_cold | 1.525 V | 1.430 V |
| ff_cold | 1.404 V | 1.312 V |

The copies still carry the master's 0.15 uA, vcn and vcs moved by less than 1 mV at tt (bias_dc block bench), and the col_sink_startup block bench still settles in 7.9 us at tt and 11.2 us at ss_hot.

## The headroom bench

The bench holds three copies of the OTA at out = vclamp, vclamp + 0.84 V and vclamp + 0.90 V with a DC servo, all biased by one bias cell. It takes each Vds from the inner nets (d1, d2, x, p1, p2, tail), so those nets must keep their names in the extracted OTA. Vdsat comes from a replica of each device in the bench, a kit device of the same W/L and finger count whose four terminals copy the node voltages of the device under test through controlled sources. The measurement checks that the replicas carry the OTA's supply current within 2%, which catches a replica left at an old size.

The figures below come from `signoff sim` of the headroom bench on the schematic, with the sink at 3.1 uA as described in the note on settling. The crossings were run from a copy of the configuration with extra corners, which is not kept.

| corner | ota_margin_v | set by | sink_margin_v | sink change to 0.35 V |
| --- | --- | --- | --- | --- |
| tt | 0.150 V | M2 at 1.30 V | 0.029 V | -0.22% |
| ss_hot | 0.139 V | M6 at 2.20 V | 0.027 V | -0.19% |
| ss_cold | 0.135 V | M8 at 2.20 V | 0.030 V | -0.20% |
| ff_cold | 0.141 V | M7 at 2.14 V | 0.031 V | -0.27% |
| ff, 3.0 V, 70 C | 0.142 V | M6 at 2.20 V | 0.027 V | -0.18% |
| ff, 3.0 V, 0 C | 0.140 V | M8 at 2.20 V | 0.030 V | -0.19% |
| ss, 3.6 V, 0 C | 0.136 V | M7 at 2.14 V | 0.030 V | -0.27% |
| fs, 3.0 V, 70 C | 0.136 V | M6 at 2.20 V | 0.026 V | -0.18% |
| fs, 3.0 V, 0 C | 0.139 V | M8 at 2.20 V | 0.030 V | -0.19% |
| sf, 3.0 V, 70 C | 0.146 V | M6 at 2.20 V | 0.027 V | -0.19% |
| sf, 3.0 V, 0 C | 0.136 V | M8 at 2.20 V | 0.030 V | -0.19% |
| ss, 3.0 V, 70 C, bcs passives | 0.139 V | M6 at 2.20 V | 0.027 V | -0.19% |
| ff, 3.6 V, 0 C, wcs passives | 0.141 V | M7 at 2.14 V | 0.031 V | -0.27% |

The sink's bottom device M1 has only about 30 mV of margin, by design. MCS1 holds it near 0.2 V so that the cascode M2 has room down to col = 0.25 V, where M1 still has 15 to 27 mV and the current has fallen by at most 0.7%.
