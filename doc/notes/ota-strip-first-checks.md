# First checks of the OTA drawn in the strip

The OTA of the strip (layout/ota.tcl) is 8.0 um wide, so most devices are turned by 90 degrees and have their fingers stacked along the strip. The first run of `signoff run signoff/ota.toml --only drc,lvs` failed both checks for the two reasons below. Both are mended, and the same command now passes.

## Gate lines of the PMOS missed their contacts

LVS split x and vcp. The mirror's gates were on a net of their own, and the vcp line reached one PMOS cascode gate only. DRC found three M1.b spacings and one pSD.d1 (pSD to the ntap) at the same places.

The generator centres a device's bounding box, which puts the channel 0.095 um away from the box centre when only one end has a gate contact. The script moves each device by that amount. For the turned devices the sign was right, but for the upright PMOS it was reversed, so the cascodes and the mirror sat 0.19 um above their drawn gate lines and the mirror 0.19 um nearer the ntap. Both orientations now take the channel centre plus 0.095 um times (topc - botc), which is what the generator's bounding box needs in either case.

## Small pads on the via stacks

DRC found Metal2, Metal3 and Metal4 areas under the 0.144 um2 minimum (M2.d, M3.d, M4.d). They were the 0.3 um square pads of the stacks that join the decoupling units' bottom plates and of the bias rails' vias, where nothing else widens the pad. The stacks and the rail vias now have 0.4 um pads.
