# Sink current against settling and power

The column line settles through the pixel follower, and its slew and small-signal speed are set by the sink current. The sink's bottom gate vbs comes from the diode MBS in the bias block, so the sink current is set there by the mirror ratio and the sink's drawn size stays as it is. MPS now feeds five fingers of the PMOS master into the four fingers of MBS, so each sink carries 1.25 times the tail finger's current: 3.95 uA at tt and 3.93 uA at ss_hot in the bias_dc bench, against 3.1 uA before.

## Result

| reference current | hcg_settle at ss_hot |
| --- | --- |
| 0.8 uA | 1.446 us |
| 1.0 uA | 1.224 us |
| 1.2 uA | 1.072 us |

These come from `signoff sim signoff/column.toml settle --corner ss_hot --samples 0 --at iref=0.8u,1u,1.2u` on the extracted ota, sc_net and bias. The aim of 1.5 us at 0.8 uA is met. The aim of 1.2 us at 1.0 uA is missed by 0.024 us. The power at tt is 31.51 uW (column_uw 29.24, bias_share_uw 2.27, `signoff sim signoff/column.toml column --corner tt --samples 0`), so the aim of 28 uW is missed while the 32 uW ceiling holds.

## Trade

The settling aim asks for more sink current and the power aim for less, and they cannot both be met with the OTA tail at 5 uA. The table gives the points that were run. Currents are the mirror ratios applied to the 3.1 uA sink and the 5.0 uA tail.

| MPS fingers | MBT fingers | sink | tail | hcg_settle at ss_hot, 1.0 uA | at 0.8 uA | power_uw at tt |
| --- | --- | --- | --- | --- | --- | --- |
| 4 | 24 | 3.1 uA | 5.0 uA | 1.293 us | 1.525 us | 28.93 |
| 5 | 24 | 3.9 uA | 5.0 uA | 1.224 us | 1.446 us | 31.51 |
| 4 | 24 | 3.1 uA | 5.0 uA | 1.185 us (schematic) | 1.394 us (schematic) | not run |
| 5 | 24 | 3.9 uA | 5.0 uA | 1.117 us (schematic) | 1.316 us (schematic) | not run |
| 6 | 24 | 4.7 uA | 5.0 uA | 1.070 us (schematic) | 1.263 us (schematic) | not run |
| 4 | 27 | 3.1 uA | 4.4 uA | 1.250 us (schematic) | 1.475 us (schematic) | not run |
| 5 | 27 | 3.9 uA | 4.4 uA | 1.183 us (schematic) | 1.400 us (schematic) | not run |
| 6 | 27 | 4.7 uA | 4.4 uA | 1.138 us (schematic) | 1.349 us (schematic) | not run |
| 4 | 30 | 3.1 uA | 4.0 uA | 1.315 us (schematic) | 1.559 us (schematic) | not run |
| 5 | 30 | 3.9 uA | 4.0 uA | 1.252 us (schematic) | 1.487 us (schematic) | not run |
| 6 | 30 | 4.7 uA | 4.0 uA | 1.208 us (schematic) | 1.438 us (schematic) | not run |

The first two rows are on the extracted layout. The rest are `signoff sim ... settle --corner ss_hot --samples 0 --at iref=0.8u,1u --schematic`, which reads about 8% faster than the extracted layout. Every 1 uA of column current costs 3.3 uW at tt. Lowering the tail (more MBT fingers at the same 24 uA) slows settling more than the same current spent on the sink speeds it up, so the tail stays at 5 uA. Six MPS fingers would settle within 1.2 us but add about 1.6 uA (5.2 uW) to the 28.93 uW of the first row, above the 32 uW ceiling, and so would any further sink current unless the block itself draws less. The block's own share is 2.27 uW, and cutting it would slow the bias lines, which already miss their settling aim.
