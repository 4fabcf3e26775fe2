# Headroom replicas must follow the drawn fingers

In the strip the input pair is drawn as sixteen fingers of 5 um each (M1 and M2, 80u/0.5u) and the NMOS cascodes as three fingers of 5 um (M3 and M4, 15u/1.5u), and the schematic now gives the same finger counts (ng=16 and ng=3). The headroom bench measures Vdsat on replicas of the same size as each device and checks that each replica carries its device's current within 2 %. Its replicas still had ng=8 and ng=2, and at ss_cold the extracted pair carried 4.90 uA where its replica carried 4.23 uA, so the post-processing stopped with "replica carries 4.229e-06 A against 4.899e-06 A, so its size differs from the device" (`signoff sim signoff/column.toml headroom --corner ss_cold --samples 0`).

The kit's model depends on the finger width, so a replica must have the finger count of its device as well as its total W and L. With the replicas at ng=16 and ng=3 the same run gives ota_margin_v = 0.135 V (M8 at out = 2.20 V), equal to the figure with the old OTA. That run used a copy of the bench and of the configuration in build/, with only those two finger counts changed. benches/headroom.sp now takes ng=16 for xm1 and xm2 and ng=3 for xm3 and xm4 of every copy of the OTA.
