# Stability of the drawn strip from the closed loop

The stability bench used to break the OTA's loop at its inverting input and apply Tian's two injections there. That needs the gate and the capacitor side of inn as two nets, which the extracted strip no longer has, because inn is one net inside gr_column. The bench now drives the OTA's non-inverting input (the strip's vclamp) alone with the AC source and reads inn, and the loop gain is v(inn) / (v(inp) - v(inn)). The bias block keeps its own quiet vclamp, so that the replica does not move vcn with the drive.

This is exact only while the OTA's output follows its differential input alone. It leaves out the reverse transmission of the input pair and the common-mode gain, so it reads a little high. Both methods were run on the same netlists (the extracted ota and sc_net of the first core, col_sink and bias as schematics) with `signoff sim signoff/column.toml stability --samples 0`:

| corner | Tian, amplify | closed loop, amplify | Tian, reset | closed loop, reset |
| --- | --- | --- | --- | --- |
| tt | 101.09 deg | 102.38 deg | 76.29 deg | 77.79 deg |
| ff_cold | 100.31 deg | 101.78 deg | 74.50 deg | 76.30 deg |

The closed-loop figure is 1.3 to 1.8 degrees above Tian's, against 14 degrees of room over the 60 degree limit, so we keep it and read every margin near the limit with that in mind.
