# OTA open-loop bench on the extracted OTA

The ota_open_loop bench read gm and the tail's Vds from the schematic's device names (`@n.xota.xm1.nsg13_hv_nmos[gm]`). The extracted OTA renumbers its devices and splits the pair into fingers, so on the configured netlists ngspice stopped with "no such device or model name" and the bench printed no gm (`signoff sim signoff/column.toml ota_open_loop --corner tt`). The model takes gm from this bench at every corner, so it needs the extracted OTA.

The bench now measures gm as the OTA's short-circuit transconductance at 1 kHz, on a second copy with out held at 1.70 V, the mid-range level of the other figures, and reads the tail's Vds as v(xota.tail), a net that the extraction keeps. At tt the short-circuit figure is 70.7 uS on both the schematic and the extracted OTA, against 72.6 uS for the input device alone on the schematic. That is the transconductance which sets the loop's bandwidth and thereby the sampled noise.
