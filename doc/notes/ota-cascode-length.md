# OTA gain lost with the short input length

Taking the input pair to L = 0.5 um cost open-loop gain, because the short input devices have little output resistance of their own and the cascodes did not make up for it.

The NMOS cascodes were made long (20u/2u, ng=2), so gm ro of the cascode carries the gain. Its lowest value over the output range is now 77.6 to 79.1 dB across the four corners (ota_open_loop block bench, signoff sim, schematic), against the 72 dB of the headroom table.

The cascodes were later shortened to 15u/1.5u for the reset phase margin, which left the lowest open-loop gain at 75.5 dB (the note on the reset phase margin).
