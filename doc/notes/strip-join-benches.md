# Benches that broke when the strip was simulated flat

Once signoff/column.toml took the strip extracted flat with the shared bias in every lane, four benches failed or read wrong at tt (`signoff sim signoff/column.toml BENCH --corner tt --samples 0`).

| bench | failure | cause | fix |
| --- | --- | --- | --- |
| overload | "no such vector plate_a" | Cser's plate sits inside sc_net, which the flat extraction names xnet_cser_b where the schematic has xnet.cser_b | the deck probes xnet_cser_b and runs on the drawn strip only; `make schematic` leaves it out |
| lcg_linearity | sink_bottom_ua read 499 uA | the lane copies the column's pixel current 159 times into the pixel supply, so i(vpix) carries the whole array | each lane's own current is read from its sense source, i(v.xN.vsense_pix) |
| col_sink_dc | "no such device" | the bench read gm of M1 by its device name, which the extracted sink renumbers | the bench prints M1's Vds from its net and no longer its gm, which nothing read |
| model | LCG gain 0.5986 against the transistors' 0.5952 | the junction bench measured out on sc_net alone, so out's wiring past the OTA cancelled out of C_out(v) | the junction bench measures out on the whole strip, and the model then gives 0.59526 against 0.59524 |

A fifth failure is open. The streak bench's DC operating point fails at ss_cold, and ngspice falls back to a transient one, which the measurement refuses. More gmin and source steps and a 1e12 ohm shunt on every node did not help, so that corner has no streaking figure (signoff/pending).
