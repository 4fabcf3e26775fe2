# Level of vcp

Superseded in part. The branch sizes and currents below are the first core's per-column bias tree. The shared bias block keeps the MPA and MPB stack but feeds it from an array-sized branch (bias-line-settling.md), and its levels are printed by the bias_dc bench.

vcp drives the gates of the OTA PMOS cascodes M5 and M6. The master is a diode-connected PMOS (MPB) under a PMOS in triode (MPA), both gated by vcp and fed with 0.15 uA by MSP from vbt. vdd - vcp is then the Vsg of MPB plus the drop across MPA. It was to be 1.50 V at tt and stay between 1.0 V and 1.9 V at every corner.

## Failure

The earlier cut gave vdd - vcp = 1.41 V at tt. Our first narrow stacks, drawn to speed up start-up, gave 1.44 V.

## Cause

At 0.15 uA the diode MPB was too wide for its length (W/L 1/16 in the earlier cut, 1/29 in the first narrow one), so its Vsg stayed near 1.1 V.

## Fix

MPB is now 0.3u/11.5u (W/L 1/38) under MPA at 0.3u/12u. The copies that feed vcs and vcn use the same two devices, so their currents still match the master.

The figures come from `signoff sim` of the bias_dc block bench on the schematic.

| corner | vdd - vcp |
| --- | --- |
| tt | 1.499 V |
| ss_hot | 1.617 V |
| ss_cold | 1.525 V |
| ff_cold | 1.404 V |

The level later moved to 1.40 V at tt, and the stack was resized so that M6 and M8 share the headroom at 3.0 V. The note on the OTA output cascode at ss_hot gives the sizes, and the headroom bench now judges the level.
