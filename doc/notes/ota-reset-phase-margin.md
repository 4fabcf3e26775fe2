# Reset phase margin set by the OTA's inner poles

## Failure

pm_reset met its 60 deg with little to spare. The stability bench gave 62.1 deg at ff_cold with the loop crossing at 13.0 MHz, and the margin was about the same at ff and fs at 3.0 V and 0 C. Extraction adds capacitance inside the OTA, so the schematic had to show 68 deg or more.

## Cause

We first suspected the reset gate (MNR 0.5u/0.6u with MPR 2u/0.5u, about 7 kohm) in series with Cs and the column. It is not the cause. We copied the stability deck of `signoff sim signoff/column.toml stability --corner ff_cold` into build/ and reran it with one change at a time.

| change at ff_cold | pm_reset |
| --- | --- |
| none | 62.1 deg |
| reset gate 4 times wider | 62.9 deg |
| reset gate 10 times wider | 63.7 deg |
| M7 and M8 at 2u/2u in place of 4u/4u | 70.1 deg |
| M3 and M4 at 10u/1u in place of 20u/2u | 67.5 deg |
| col held by 100 pF | 64.8 deg |

The gate's resistance puts a pole in the feedback path, but it also puts a zero in the load that the OTA drives, and the two nearly cancel. Split at the crossing, the switch network cost 15 deg of phase, and a ten times wider gate, which removed that, made the OTA's own phase 12 deg worse. The margin went instead to two poles inside the OTA. The mirror node x carried 108 fF of M7 and M8 gate against 12 uS, a pole near 16 MHz at ff_cold, and the source of the NMOS cascode (M4's gate and M2's drain, about 115 fF against 40 uS at ss_hot) sat roughly at 55 MHz. ff_cold is worst because the input pair's gm, and with it the crossing, is highest there.

## Fix

The mirror devices M7 and M8 went from 4u/4u to 2u/2u, and the NMOS cascodes M3 and M4 from 20u/2u to 15u/1.5u. Both keep their W/L, so their saturation voltages and the output range stay as they were. The mirror pole is now 57 MHz at ss_hot and 91 MHz at ff_cold (ota_open_loop block bench).

The figures below come from `signoff sim` of the stability bench on the schematic with its estimated wire loads, after every change of this note and of the notes on output headroom and settling. The crossings were run from a copy of the configuration with extra corners, which is not kept.

| corner | pm_reset | reset crossing | pm_amplify |
| --- | --- | --- | --- |
| tt | 75.9 deg | 12.6 MHz | 100.9 deg |
| ss_hot | 77.7 deg | 10.2 MHz | 102.0 deg |
| ss_cold | 76.5 deg | 12.4 MHz | 101.6 deg |
| ff_cold | 73.9 deg | 15.1 MHz | 100.1 deg |
| ff, 3.0 V, 70 C | 75.3 deg | 12.3 MHz | 100.8 deg |
| ff, 3.0 V, 0 C | 73.7 deg | 15.1 MHz | 100.4 deg |
| ss, 3.6 V, 0 C | 76.7 deg | 12.5 MHz | 100.9 deg |
| fs, 3.0 V, 70 C | 76.5 deg | 11.2 MHz | 101.4 deg |
| fs, 3.0 V, 0 C | 75.1 deg | 13.7 MHz | 100.9 deg |
| sf, 3.0 V, 70 C | 76.7 deg | 11.1 MHz | 101.4 deg |
| sf, 3.0 V, 0 C | 75.3 deg | 13.5 MHz | 101.0 deg |
| ss, 3.0 V, 70 C, bcs passives | 75.2 deg | 12.0 MHz | 101.3 deg |
| ff, 3.6 V, 0 C, wcs passives | 76.6 deg | 12.8 MHz | 100.8 deg |

The reset gate was left as it was, so the injection offset does not move. The smaller mirror raises the load's share of the input offset from about 0.2 mV to 0.4 mV, and the shorter cascode lowers the smallest open-loop gain over the output range to 75.5 dB at ff_cold (ota_open_loop), still above the 72 dB that the gain error needs.

Extraction will load the inner nodes. In the same copied deck, 20 fF more on each of x, d1, d2, p1 and p2 takes ff_cold from 73.9 deg to 69.5 deg, while 30 fF more on inn and on ota raises it slightly (74.4 deg) because the crossing falls.
